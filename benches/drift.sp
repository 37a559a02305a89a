drift: cutoff at the bench's temperature after a single trim at 27 C (whole channel, AC)
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
set trim_temp = 27
.include benches/inc/trim_search.inc
option temp = $bench_temp
ac dec 1000 10k 1Meg
let h = mag(v(outp) - v(outn))
let r3 = h[0] * 0.70711
meas ac fcd when h = $&r3 fall=1
let err = (fcd / 1e5 - 1) * 100
let sh = (fcd / $trim_fc - 1) * 100
let fk = fcd / 1e3
echo "fc_err_pct = $&err"
echo "fc_khz = $&fk"
echo "fc_shift_pct = $&sh"
* fixed code: 32 at 27 C, then at the bench's temperature
alterparam code = 32
reset
option temp = 27
ac dec 1000 10k 1Meg
let h = mag(v(outp) - v(outn))
let r3 = h[0] * 0.70711
meas ac fc32a when h = $&r3 fall=1
set fc32a_v = $&fc32a
alterparam code = 32
reset
option temp = $bench_temp
ac dec 1000 10k 1Meg
let h = mag(v(outp) - v(outn))
let r3 = h[0] * 0.70711
meas ac fc32b when h = $&r3 fall=1
let sh32 = (fc32b / $fc32a_v - 1) * 100
let fk32 = fc32b / 1e3
let fk32a = $fc32a_v / 1e3
echo "fc32_shift_pct = $&sh32"
echo "fc32_khz = $&fk32"
echo "fc32_27_khz = $&fk32a"
.endc
.end
