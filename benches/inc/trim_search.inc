* Binary search for the first code whose |H(100 kHz)| / |H(1 kHz)| reaches 1/sqrt(2) (fc rises with the
* code), then of it and the code below the one whose swept cutoff lies closer to 100 kHz in log.
* Runs at the variable trim_temp when a bench sets it (the production trim is at 27 C).
set bench_temp = $temp
if $?trim_temp eq 0
  set trim_temp = $temp
end
alterparam iac = 1
set ts_lo = 0
set ts_hi = 63
while $ts_lo < $ts_hi
  let ts_mid = floor(($ts_lo + $ts_hi) / 2)
  set ts_m = $&ts_mid
  alterparam code = $ts_m
  reset
  option temp = $trim_temp
  ac lin 3 1k 100k
  let ts_h = mag(v(outp) - v(outn))
  let ts_up = ts_h[2] >= 0.70711 * ts_h[0]
  if ts_up
    set ts_hi = $ts_m
  else
    let ts_n = $ts_m + 1
    set ts_lo = $&ts_n
  end
end
set trim_code = $ts_hi
alterparam code = $trim_code
reset
option temp = $trim_temp
ac dec 1000 1k 500k
let ts_h = mag(v(outp) - v(outn))
let ts_ref = ts_h[0] * 0.70711
meas ac ts_fc when ts_h = $&ts_ref fall=1
set trim_fc = $&ts_fc
if $trim_code > 0
  let ts_n = $trim_code - 1
  set ts_below = $&ts_n
  alterparam code = $ts_below
  reset
  option temp = $trim_temp
  ac dec 1000 1k 500k
  let ts_h = mag(v(outp) - v(outn))
  let ts_ref = ts_h[0] * 0.70711
  meas ac ts_fcb when ts_h = $&ts_ref fall=1
  if abs(ln(ts_fcb / 1e5)) < abs(ln($trim_fc / 1e5))
    set trim_code = $ts_below
    set trim_fc = $&ts_fcb
  end
end
alterparam code = $trim_code
reset
option temp = $trim_temp
let ts_khz = $trim_fc / 1e3
echo "trim_code = $trim_code"
echo "trim_fc_khz = $&ts_khz"
