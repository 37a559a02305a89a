thd: distortion of the whole channel at 300 mVpp differential output, 10 kHz, at the trimmed code
* The photocurrent is scaled from the AC transimpedance at 10 kHz to give 150 mV peak differential out.
* benches/thd_post.py takes the harmonics from thd_out.txt.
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
save v(outp) v(outn) v(xdut.x) v(xdut.y) @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgin.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgin.xm4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgfb.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgfb.xm4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgq.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgq.xm4.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xg2.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xg2.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 50n 300u 0 50n
let vq_gin_m1 = @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gin_m4 = @m.xdut.xsh.xgin.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgin.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gfb_m1 = @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gfb_m4 = @m.xdut.xsh.xgfb.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgfb.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gq_m1 = @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gq_m4 = @m.xdut.xsh.xgq.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgq.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_g2_m1 = @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_g2_m4 = @m.xdut.xsh.xg2.xm4.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xg2.xm4.msky130_fd_pr__nfet_01v8_lvt[vth]
linearize v(outp) v(outn) v(xdut.x) v(xdut.y) vq_gin_m1 vq_gin_m4 vq_gfb_m1 vq_gfb_m4 vq_gq_m1 vq_gq_m4 vq_g2_m1 vq_g2_m4

* X-pair overdrive over the last two periods, M1 and M4 of each quad: its trough and its mean
let w1 = vq_gin_m1
let w4 = vq_gin_m4
let tr_gin = vecmin(w1[2000,5999]) * 1e3
if vecmin(w4[2000,5999]) * 1e3 < tr_gin
  let tr_gin = vecmin(w4[2000,5999]) * 1e3
end
echo "vov1_trough_gin_mv = $&tr_gin"
let mn_gin = mean(w1[2000,5999]) * 1e3
echo "vov1_mean_gin_mv = $&mn_gin"
let w1 = vq_gfb_m1
let w4 = vq_gfb_m4
let tr_gfb = vecmin(w1[2000,5999]) * 1e3
if vecmin(w4[2000,5999]) * 1e3 < tr_gfb
  let tr_gfb = vecmin(w4[2000,5999]) * 1e3
end
echo "vov1_trough_gfb_mv = $&tr_gfb"
let mn_gfb = mean(w1[2000,5999]) * 1e3
echo "vov1_mean_gfb_mv = $&mn_gfb"
let w1 = vq_gq_m1
let w4 = vq_gq_m4
let tr_gq = vecmin(w1[2000,5999]) * 1e3
if vecmin(w4[2000,5999]) * 1e3 < tr_gq
  let tr_gq = vecmin(w4[2000,5999]) * 1e3
end
echo "vov1_trough_gq_mv = $&tr_gq"
let mn_gq = mean(w1[2000,5999]) * 1e3
echo "vov1_mean_gq_mv = $&mn_gq"
let w1 = vq_g2_m1
let w4 = vq_g2_m4
let tr_g2 = vecmin(w1[2000,5999]) * 1e3
if vecmin(w4[2000,5999]) * 1e3 < tr_g2
  let tr_g2 = vecmin(w4[2000,5999]) * 1e3
end
echo "vov1_trough_g2_mv = $&tr_g2"
let mn_g2 = mean(w1[2000,5999]) * 1e3
echo "vov1_mean_g2_mv = $&mn_g2"
let trough = tr_gin
if tr_gfb < trough
  let trough = tr_gfb
end
if tr_gq < trough
  let trough = tr_gq
end
if tr_g2 < trough
  let trough = tr_g2
end
echo "vov1_trough_mv = $&trough"

let vd = v(outp) - v(outn)
let vcw = v(xdut.x) - v(xdut.y)
let vcs = vcw[2000,5999]
let rip = (vecmax(vcs) - vecmin(vcs)) / mean(vcs) * 100
echo "vc_ripple_pct = $&rip"
wrdata thd_out.txt vd
.endc
.end
