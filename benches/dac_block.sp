* dac_block: trim_string and xy_follower fed by bias (ISTR, VCM), the quads modelled by one stand-in device per node.
* Stand-in quads: the quads' device (nfet_01v8_lvt, L = 16, 2.15 um fingers), 52 fingers a node (the
* X-side and the Y-side devices of gin, gfb, g2 at 6 fingers and gq at 8: 2 x 26), gate and drain at VCM,
* source on X (MQX) or on Y (MQY), so each carries beta (VCM - Vnode - VT)^2 like the real quads at
* rest: the X current is fixed by Vov1, the Y current grows as (Vov1 + Vc)^2.
* Plus 8 pF per node (4 quads x 2 pF of source capacitance, estimate).
* Supply ramps 0 -> vdd in 20 us; code 0 to 150 us, code 63 to 250 us, code 31 to 350 us.
* Vc is printed as the tap difference VCM - V(YG) (what the quads see as overdrive difference) and
* as VX - VY (which differs from it by the followers' body effect; the quads cancel it).

* ---- sources
Vdd vdd0 0 pwl(0 0 20u {vdd})
Rdd vdd0 vdd 1
Vddd vdd vddd 0
Ibias 0 ibias pwl(0 0 20u 5u)
Rbias ibias 0 1G
* code: T0..T4 high for 63 and 31, T5 high for 63 only; 10 ns edges through 100 Ohm
Vc04 tlo 0 pwl(0 0 150u 0 150.01u {vdd} 350u {vdd})
Vc5 thi 0 pwl(0 0 150u 0 150.01u {vdd} 250u {vdd} 250.01u 0)
Rt0 tlo t0 100
Rt1 tlo t1 100
Rt2 tlo t2 100
Rt3 tlo t3 100
Rt4 tlo t4 100
Rt5 thi t5 100

* ---- device under test
Xb ibias vcm ib_tia ib_sh ib_tp istr vdd 0 bias
Xs t0 t1 t2 t3 t4 t5 yg vcm istr vddd 0 trim_string
Xd t5 yg x y vcm vddd 0 xy_follower

* ---- loads: IB outputs into diodes; quads stand-in
Xl1 ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 ib_tp ib_tp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Eq vq 0 vcm 0 1
Vmx vq qdx 0
Vmy vq qdy 0
XMQX qdx vcm x 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=111.8 nf=52 ad=16.24 as=16.86 pd=141.88 ps=147.29
XMQY qdy vcm y 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=111.8 nf=52 ad=16.24 as=16.86 pd=141.88 ps=147.29
CX x 0 8p
CY y 0 8p

.control
set num_threads=1
save v(vcm) v(x) v(y) v(yg) v(xd.dy) i(vddd) i(vmx) i(vmy) @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xd.xmo.msky130_fd_pr__nfet_01v8_lvt[id] v(xd.su) @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vth] v(xs.tap0) v(xs.tap1) v(xs.tap2) v(xs.tap3) v(xs.tap4) v(xs.tap5) v(xs.tap6) v(xs.tap7) v(xs.tap8) v(xs.tap9) v(xs.tap10) v(xs.tap11) v(xs.tap12) v(xs.tap13) v(xs.tap14) v(xs.tap15) v(xs.tap16) v(xs.tap17) v(xs.tap18) v(xs.tap19) v(xs.tap20) v(xs.tap21) v(xs.tap22) v(xs.tap23) v(xs.tap24) v(xs.tap25) v(xs.tap26) v(xs.tap27) v(xs.tap28) v(xs.tap29) v(xs.tap30) v(xs.tap31) v(xs.tap32) v(xs.tap33) v(xs.tap34) v(xs.tap35) v(xs.tap36) v(xs.tap37) v(xs.tap38) v(xs.tap39) v(xs.tap40) v(xs.tap41) v(xs.tap42) v(xs.tap43) v(xs.tap44) v(xs.tap45) v(xs.tap46) v(xs.tap47) v(xs.tap48) v(xs.tap49) v(xs.tap50) v(xs.tap51) v(xs.tap52) v(xs.tap53) v(xs.tap54) v(xs.tap55) v(xs.tap56) v(xs.tap57) v(xs.tap58) v(xs.tap59) v(xs.tap60) v(xs.tap61) v(xs.tap62) v(xs.tap63)
tran 50n 350u
let vc = v(vcm) - v(yg)
let vxy = v(x) - v(y)
meas tran vc0 find vc at=145u
meas tran vc63 find vc at=245u
meas tran vc31 find vc at=345u
meas tran vxy0 find vxy at=145u
meas tran vxy63 find vxy at=245u
meas tran vxy31 find vxy at=345u
meas tran vx0 find v(x) at=145u
meas tran vy0 find v(y) at=145u
meas tran vx31 find v(x) at=345u
meas tran vy31 find v(y) at=345u
meas tran vx63 find v(x) at=245u
meas tran vy63 find v(y) at=245u
meas tran idd avg i(vddd) from=100u to=145u
meas tran iqx0 find i(vmx) at=145u
meas tran iqy0 find i(vmy) at=145u
meas tran iqy63 find i(vmy) at=245u
* Vov1: the X-side stand-in's VGS - VT (what the quads' X pair sees at rest) and the X input's own
let vovq = @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vth]
let vovi = @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran vov1_63 find vovq at=245u
meas tran vovin_63 find vovi at=245u
meas tran imo find @m.xd.xmo.msky130_fd_pr__nfet_01v8_lvt[id] at=245u
meas tran vdy63 find v(xd.dy) at=245u
meas tran vsu find v(xd.su) at=245u
* settling of the Y node after the tap change 0 -> 63 at 150 us: last time the error exceeds 0.5 mV
let err = abs(vxy - vxy63)
meas tran tset when err=0.5m cross=last from=150.02u to=245u
* adjacent ratios from every tap at 145 us
let vcmv = v(vcm)
let it = 0
let nt = length(vcmv)
while time[it] < 145u
  let it = it + 1
end
let rmin = 10
let rmax = 0
let k = 1
while k < 64
  let km = k - 1
  let a = vcmv[it] - v(xs.tap{$&k})[it]
  let b = vcmv[it] - v(xs.tap{$&km})[it]
  let rr = a / b
  if rr < rmin
    let rmin = rr
  end
  if rr > rmax
    let rmax = rr
  end
  let k = k + 1
end
let vc0_mv = vc0*1000
let vc31_mv = vc31*1000
let vc63_mv = vc63*1000
let vxy0_mv = vxy0*1000
let vxy31_mv = vxy31*1000
let vxy63_mv = vxy63*1000
let i_ua = idd*1e6
let settle_us = tset*1e6 - 150
let iqx0_ua = iqx0*1e6
let iqy0_ua = iqy0*1e6
let iqy63_ua = iqy63*1e6
echo "vc0_mv = $&vc0_mv"
echo "vc31_mv = $&vc31_mv"
echo "vc63_mv = $&vc63_mv"
echo "vxy0_mv = $&vxy0_mv"
echo "vxy31_mv = $&vxy31_mv"
echo "vxy63_mv = $&vxy63_mv"
echo "ratio_min = $&rmin"
echo "ratio_max = $&rmax"
echo "i_ua = $&i_ua"
echo "vx0_v = $&vx0"
echo "vy0_v = $&vy0"
echo "vx31_v = $&vx31"
echo "vy31_v = $&vy31"
echo "vx63_v = $&vx63"
echo "vy63_v = $&vy63"
echo "iqx0_ua = $&iqx0_ua"
echo "iqy0_ua = $&iqy0_ua"
echo "iqy63_ua = $&iqy63_ua"
echo "settle_us = $&settle_us"
* code 63: the quads' Vov1, VY, and the Y shunt's VDS (its source is VSS: VDS = VY) with its gate
let vov1_63_mv = vov1_63 * 1000
let vov_in_63_mv = vovin_63 * 1000
let vds_ysh63_mv = vy63 * 1000
let imo_ua = imo * 1e6
echo "vov1_63_mv = $&vov1_63_mv"
echo "vov_in_63_mv = $&vov_in_63_mv"
echo "vds_ysh63_mv = $&vds_ysh63_mv"
echo "vgs_ysh63_v = $&vdy63"
echo "imo_ua = $&imo_ua"
echo "vsu_v = $&vsu"
.endc
.end
