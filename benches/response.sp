response: the whole channel's transimpedance |Zt| against frequency at trim codes 0, 16, 32, 48 and 63 (AC)
* Only the two outputs are saved, and each code's AC plot is destroyed once written (64 plots of every node
* took about 4 GB in the range bench).
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
set wr_singlescale
alterparam iac = 1
save v(outp) v(outn)
foreach cv 0 16 32 48 63
  alterparam code = $cv
  reset
  ac dec 50 1k 10Meg
  let zt = mag(v(outp) - v(outn))
  meas ac z1k find zt at=1k
  let r3 = z1k * 0.70711
  meas ac fcm when zt = $&r3 fall=1
  let zk = z1k / 1e3
  let fk = fcm / 1e3
  echo "zt_kohm_c$cv = $&zk"
  echo "fc_khz_c$cv = $&fk"
  wrdata response_c{$cv}.txt zt
  set acp = $curplot
  setplot const
  destroy $acp
end
.endc
.end
