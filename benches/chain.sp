chain: the whole channel in one transient, 10 kHz photocurrent in, transimpedance out
* The test controller runs in Icarus through d_cosim, and libvvp runs once per ngspice process, so the
* deck holds one analysis and cannot search for the trimmed code: it runs at code 32. The shaper's gain
* rises with the code (0.922 at code 0 to 0.957 at 63 at ss, -40 C, low R and C), so Zt here can sit
* about 1 % from the ac bench's at the trimmed code.
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include spice/test_ctrl_cosim.spice
.param ipk = 0.5u rstpulse = 1
.control
set num_threads=1
save all @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 50n 250u 0 50n
let vq_gin = @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gfb = @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_gq = @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xgq.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vq_g2 = @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xdut.xsh.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let tvc = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3) + 16 * v(trim4) + 32 * v(trim5)) / v(vdd)
let tcode = tvc[length(tvc) - 1]
* Printed before linearize, whose plot has no trim pins
echo "trim_code = $&tcode"
linearize v(vdd) v(outp) v(outn) v(xdut.vcm) v(xdut.x) v(xdut.y) v(xdut.v1p) v(xdut.xfol.dy) i(vdd) vq_gin vq_gfb vq_gq vq_g2
let vd = v(outp) - v(outn)
let tw = time[3000,4999]
let wd = vd[3000,4999]
let a1 = 2 * mean(wd * sin(2 * pi * 1e4 * tw))
let b1 = 2 * mean(wd * cos(2 * pi * 1e4 * tw))
let zt = a1 / abs(a1) * sqrt(a1 * a1 + b1 * b1) / 0.5e-6 / 1e3
let ph = 180 / pi * atan(b1 / a1)
let iw = i(vdd)
let idd = -mean(iw[3000,4999]) * 1e6
let vcmw = v(xdut.vcm)
let vcm = mean(vcmw[3000,4999])
let vxw = v(xdut.x)
let vx = mean(vxw[3000,4999])
let vyw = v(xdut.y)
let vy = mean(vyw[3000,4999])
let vc = (vx - vy) * 1e3
let cmw = (v(outp) + v(outn)) / 2
let cmo = mean(cmw[3000,4999])
let vhi = v(outp)
let vdw = v(vdd)
let head = (mean(vdw[3000,4999]) - vecmax(vhi[3000,4999])) * 1e3
let vov1_gin = mean(vq_gin[3000,4999]) * 1e3
let vov1_gfb = mean(vq_gfb[3000,4999]) * 1e3
let vov1_gq = mean(vq_gq[3000,4999]) * 1e3
let vov1_g2 = mean(vq_g2[3000,4999]) * 1e3
let v1w = v(xdut.v1p)
let vds_ysh = vy * 1e3
let dyw = v(xdut.xfol.dy)
let vgs_ysh = mean(dyw[3000,4999])
let head1 = (mean(vdw[3000,4999]) - vecmax(v1w[3000,4999])) * 1e3
echo "zt_kohm = $&zt"
echo "phase_deg = $&ph"
echo "i_ua = $&idd"
echo "vcm_v = $&vcm"
echo "vx_v = $&vx"
echo "vy_v = $&vy"
echo "vc_mv = $&vc"
echo "cm_out_v = $&cmo"
echo "load_headroom_mv = $&head"
echo "load1_headroom_mv = $&head1"
echo "vov1_gin_mv = $&vov1_gin"
echo "vov1_gfb_mv = $&vov1_gfb"
echo "vov1_gq_mv = $&vov1_gq"
echo "vov1_g2_mv = $&vov1_g2"
echo "vds_ysh_mv = $&vds_ysh"
echo "vgs_ysh_v = $&vgs_ysh"
wrdata chain_out.txt vd
.endc
.end
