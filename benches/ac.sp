ac: passband transimpedance, cutoff and Q of the whole channel at the trimmed code; the tia's bandwidth
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
.include benches/inc/trim_search.inc
ac dec 50 100 100Meg
let hz = mag(v(outp) - v(outn))
let ht = mag(v(xdut.tp) - v(xdut.tn))
let hs = (v(outp) - v(outn)) / (v(xdut.tp) - v(xdut.tn))
let hsp = 180 / pi * cph(hs)
meas ac zt1k find hz at=1k
let zt = zt1k / 1e3
let r3 = zt1k * 0.70711
meas ac fc when hz = $&r3 fall=1
meas ac tz1k find ht at=1k
let tr3 = tz1k * 0.70711
meas ac tbw when ht = $&tr3 fall=1
let hsm = mag(hs)
meas ac hs0 find hsm at=1k
meas ac f90 when hsp = -90 fall=1
meas ac hs90 find hsm at=$&f90
let q = hs90 / hs0
let fck = fc / 1e3
let tz = tz1k / 1e3
let tbwm = tbw / 1e6
echo "zt_kohm = $&zt"
echo "fc_khz = $&fck"
echo "q = $&q"
echo "tia_zt_kohm = $&tz"
echo "tia_bw_mhz = $&tbwm"
echo "shaper_gain = $&hs0"
.endc
.end
