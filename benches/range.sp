range: untrimmed cutoff of the whole channel over all 64 trim codes (AC)
* Only the two outputs are saved, and each code's AC plot is destroyed once its cutoff is read, because
* 64 plots of every node took about 4 GB.
* Each code gets its own operating point. Where gmin and source stepping fail, ngspice falls back to a 10 us
* transient whose end is no DC solution (the Vc limiter and the bias settle far slower), and that code's cutoff
* came out wrong by up to 60 % at ss, -40 C. A 1e14 Ohm shunt on every node lets gmin stepping converge at
* most codes and moves no cutoff by more than 1e-5. A code that still bends the curve (its cutoff off the
* geometric mean of its neighbours by more than 0.04 %), and its neighbours, are read twice more with other
* shunts (1e16, 1e13 Ohm), which take other paths to the operating point, and the median of three is kept.
.option rshunt=1e14
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
alterparam iac = 1
save v(outp) v(outn)
let fcs = vector(64) * 0
let fc2 = vector(64) * 0
let fc3 = vector(64) * 0
let again = vector(64) * 0
let pass = 1
while pass < 4
  let c = 0
  while c < 64
    if pass = 1 or again[c] > 0
      set cv = $&c
      alterparam code = $cv
      reset
      if pass = 2
        option rshunt=1e16
      end
      if pass = 3
        option rshunt=1e13
      end
* Cutoff against the passband level at 1 kHz
      ac dec 1000 1k 1Meg
      let h = mag(v(outp) - v(outn))
      let r3 = h[0] * 0.70711
* A failed meas leaves its vector as it was: fcm is zeroed first, so a code without a cutoff keeps 0.
      let fcm = 0
      meas ac fcm when h = $&r3 fall=1
      set fcv = $&fcm
      set acp = $curplot
      setplot const
      destroy $acp
      if pass = 1
        let fcs[c] = $fcv
      end
      if pass = 2
        let fc2[c] = $fcv
      end
      if pass = 3
        let fc3[c] = $fcv
      end
    end
    let c = c + 1
  end

* CODES TO READ AGAIN
  if pass = 1
    let c = 0
    while c < 64
      if fcs[c] <= 0
        let again[c] = 1
      end
      let c = c + 1
    end
    let c = 1
    while c < 63
      if fcs[c - 1] > 0 and fcs[c] > 0 and fcs[c + 1] > 0
        let bend = fcs[c] * fcs[c] / (fcs[c - 1] * fcs[c + 1]) - 1
        if abs(bend) > 8e-4
          let again[c - 1] = 1
          let again[c] = 1
          let again[c + 1] = 1
        end
      end
      let c = c + 1
    end
  end
  let pass = pass + 1
end

* MEDIAN OF THREE WHERE READ AGAIN
let reread = 0
let c = 0
while c < 64
  set cv = $&c
  if again[c] > 0
    let a1 = fcs[c] / 1e3
    let a2 = fc2[c] / 1e3
    let a3 = fc3[c] / 1e3
    echo "range: code $cv read three times: $&a1 $&a2 $&a3 kHz"
    let x1 = fcs[c]
    let x2 = fc2[c]
    let x3 = fc3[c]
    if (x1 - x2) * (x1 - x3) > 0
      if (x2 - x1) * (x2 - x3) <= 0
        let fcs[c] = x2
      else
        let fcs[c] = x3
      end
    end
    let reread = reread + 1
  end
  if fcs[c] > 0
    let fk = fcs[c] / 1e3
    echo "fc_khz_c$cv = $&fk"
  else
    echo "range: code $cv has no cutoff in the sweep"
  end
  let c = c + 1
end
echo "range: $&reread codes read three times"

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
