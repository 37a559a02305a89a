idd: supply current of the whole channel at the trimmed code, from a transient
* Taken from a transient after the operating point, not from op: a failed operating point silently
* becomes a transient one.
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
