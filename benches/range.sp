range: untrimmed cutoff of the whole channel over all 64 trim codes (AC)
* Only the two outputs are saved, and each code's AC plot is destroyed once its cutoff is read, because
* 64 plots of every node took about 4 GB.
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
* A failed meas leaves its vector as it was: fcm is zeroed first, so a code without a cutoff keeps 0.
  let fcm = 0
  meas ac fcm when h = $&r3 fall=1
  set fcv = $&fcm
  set acp = $curplot
  setplot const
  destroy $acp
  let fcs[c] = $fcv
  if fcs[c] > 0
    let fk = fcs[c] / 1e3
    echo "fc_khz_c$cv = $&fk"
  else
    echo "range: code $cv has no cutoff in the sweep"
  end
  let c = c + 1
end

* CODES WITH A CUTOFF ONLY
let missing = 0
let lo = 1e12
let hi = 0
let c = 0
while c < 64
  if fcs[c] > 0
    if fcs[c] < lo
      let lo = fcs[c]
    end
    if fcs[c] > hi
      let hi = fcs[c]
    end
  else
    let missing = missing + 1
  end
  let c = c + 1
end
let pairs = 0
let smax = -100
let smin = 100
let c = 1
while c < 64
  if fcs[c] > 0 and fcs[c - 1] > 0
    let s = (fcs[c] / fcs[c - 1] - 1) * 100
    if s > smax
      let smax = s
    end
    if s < smin
      let smin = s
    end
    let pairs = pairs + 1
  end
  let c = c + 1
end
echo "fc_missing = $&missing"
if hi > 0
  let lo = lo / 1e3
  let hi = hi / 1e3
  echo "fc_lo_khz = $&lo"
  echo "fc_hi_khz = $&hi"
end
if pairs > 0
  echo "step_max_pct = $&smax"
  echo "step_min_pct = $&smin"
end
.endc
.end
