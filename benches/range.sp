range: untrimmed cutoff of the whole channel over all 64 trim codes (AC)
* Figures: fc_lo_khz (the lowest cutoff over the codes), fc_hi_khz (the highest), step_max_pct (the
* largest step between adjacent codes, in per cent of the lower), step_min_pct (the smallest: a
* non-monotonic step shows negative), and fc_khz_cN for every code N (the README's fc(code) table and the
* corner spread are made from these lines).
* Memory: only the two outputs are saved, and each code's AC plot is destroyed once its cutoff is read
* (64 plots of every node took about 4 GB).
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
alterparam iac = 1
save v(outp) v(outn)
let fcs = vector(64) * 0
let c = 0
while c < 64
  set cv = $&c
  alterparam code = $cv
  reset
  ac dec 1000 10k 1Meg
  let h = mag(v(outp) - v(outn))
  let r3 = h[0] * 0.70711
  meas ac fcm when h = $&r3 fall=1
  set fcv = $&fcm
  set acp = $curplot
  setplot const
  destroy $acp
  let fcs[c] = $fcv
  let fk = $fcv / 1e3
  echo "fc_khz_c$cv = $&fk"
  let c = c + 1
end
let lo = vecmin(fcs) / 1e3
let hi = vecmax(fcs) / 1e3
let smax = -100
let smin = 100
let c = 1
while c < 64
  let s = (fcs[c] / fcs[c - 1] - 1) * 100
  if s > smax
    let smax = s
  end
  if s < smin
    let smin = s
  end
  let c = c + 1
end
echo "fc_lo_khz = $&lo"
echo "fc_hi_khz = $&hi"
echo "step_max_pct = $&smax"
echo "step_min_pct = $&smin"
.endc
.end
