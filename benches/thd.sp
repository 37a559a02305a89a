thd: distortion of the whole channel at 300 mVpp differential output, 10 kHz, at the trimmed code
* The code that trims this corner is found first (AC search); the photocurrent is then scaled from the
* AC transimpedance at 10 kHz to give 150 mV peak differential out. The deck writes V(OUTP)-V(OUTN) of a
* 300 us transient (50 ns steps) to thd_out.txt; benches/thd_post.py (atalaia_ppg.thd) takes harmonics
* 1-9 over its last two periods and prints thd_db, hd2_db, hd3_db and vout_mvpp (the fundamental, peak
* to peak). The deck prints vc_ripple_pct (peak-to-peak of VX-VY over those two periods, over its mean,
* DR2: below 0.3 %).
.include benches/inc/channel.inc
.include benches/inc/clock_held.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
.include benches/inc/trim_search.inc
ac lin 1 10k 10k
let z10 = mag(v(outp) - v(outn))
let ip = 0.15 / mean(z10)
set ipv = $&ip
alterparam iac = 0
alterparam ipk = $ipv
reset
tran 50n 300u 0 50n
linearize v(outp) v(outn) v(xdut.x) v(xdut.y)
let vd = v(outp) - v(outn)
let vcw = v(xdut.x) - v(xdut.y)
let vcs = vcw[2000,5999]
let rip = (vecmax(vcs) - vecmin(vcs)) / mean(vcs) * 100
echo "vc_ripple_pct = $&rip"
wrdata thd_out.txt vd
.endc
.end
