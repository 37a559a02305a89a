idd: supply current of the whole channel at the code that trims this corner, from a transient
* Normal mode (RSTN low, test buffer off), no photocurrent; the code is found first (AC search), then a
* 150 us transient from the operating point: the mean supply current over its last 50 us.
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
.include benches/inc/trim_search.inc
alterparam iac = 0
reset
tran 50n 150u 0 50n
linearize i(vdd)
let iw = i(vdd)
let idd = -mean(iw[2000,2999]) * 1e6
echo "idd_ua = $&idd"
.endc
.end
