* follower_block: xy_follower with trim_string and bias, the quads by one stand-in device a node, codes 0, 63, 31, 32 and 55-62

* ---- sources
Vdd vdd0 0 pwl(0 0 20u {vdd})
Rdd vdd0 vdd 1
Vddd vdd vddd 0
Ibias 0 ibias pwl(0 0 20u 5u)
Rbias ibias 0 1G

* code sequence: 0 to 100 us, 63 to 150 us, 31, 32, then 55 to 62 every 25 us
Vt0 tc0 0 pwl(0 0 100u 0 100.01u {vdd} 175u {vdd} 175.01u 0 200u 0 200.01u {vdd} 225u {vdd} 225.01u 0 250u 0 250.01u {vdd} 275u {vdd} 275.01u 0 300u 0 300.01u {vdd} 325u {vdd} 325.01u 0 350u 0 350.01u {vdd} 375u {vdd} 375.01u 0)
Vt1 tc1 0 pwl(0 0 100u 0 100.01u {vdd} 175u {vdd} 175.01u 0 200u 0 200.01u {vdd} 225u {vdd} 225.01u 0 275u 0 275.01u {vdd} 325u {vdd} 325.01u 0 375u 0 375.01u {vdd})
Vt2 tc2 0 pwl(0 0 100u 0 100.01u {vdd} 175u {vdd} 175.01u 0 200u 0 200.01u {vdd} 225u {vdd} 225.01u 0 325u 0 325.01u {vdd})
Vt3 tc3 0 pwl(0 0 100u 0 100.01u {vdd} 175u {vdd} 175.01u 0 225u 0 225.01u {vdd})
Vt4 tc4 0 pwl(0 0 100u 0 100.01u {vdd} 175u {vdd} 175.01u 0 200u 0 200.01u {vdd})
Vt5 tc5 0 pwl(0 0 100u 0 100.01u {vdd} 150u {vdd} 150.01u 0 175u 0 175.01u {vdd})
Rt0 tc0 t0 100
Rt1 tc1 t1 100
Rt2 tc2 t2 100
Rt3 tc3 t3 100
Rt4 tc4 t4 100
Rt5 tc5 t5 100

* ---- device under test
Xb ibias vcm ib_tia ib_sh ib_tp istr vdd 0 bias
Xs t0 t1 t2 t3 t4 t5 yg vcm istr vddd 0 trim_string
Xd t5 yg x y vcm vddd 0 xy_follower

* ---- loads
Xl1 ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 ib_tp ib_tp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5

* Quads at rest: 62 fingers of the quads' device a node (attempt 3's 28 quad fingers, 56 a node, plus
* 10 %), gate and drain at VCM, so each node carries beta (VCM - Vnode - VT)^2 as the quads do. The drains
* hang on a copy of VCM so that the stand-ins' current does not load the bias block.
Eq vq 0 vcm 0 1
Vmx vq qdx 0
Vmy vq qdy 0
XMQX qdx vcm x 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=133.3 nf=62 ad=19.36 as=20.10 pd=169.17 ps=175.62
XMQY qdy vcm y 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=133.3 nf=62 ad=19.36 as=20.10 pd=169.17 ps=175.62
CX x 0 9.5p
CY y 0 9.5p

.control
set num_threads=1
save v(vcm) v(x) v(y) v(yg) v(xd.dy) v(xd.dyi) v(xd.dx) i(vddd) i(vmx) i(vmy)
+ @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xmqy.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xmqy.msky130_fd_pr__nfet_01v8_lvt[vth]
+ @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xd.xmiy.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vgs] @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vth]
tran 50n 400u
let vc = v(vcm) - v(yg)
let vxy = v(x) - v(y)
let vovqx = @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmqx.msky130_fd_pr__nfet_01v8_lvt[vth]
let vovqy = @m.xmqy.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xmqy.msky130_fd_pr__nfet_01v8_lvt[vth]
let vovi = @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vgs] - @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vth]
let vdsix = v(xd.dx) - v(x)
let vdsiy = v(xd.dyi) - v(y)
let satix = @m.xd.xmix.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let satiy = @m.xd.xmiy.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* each code read 0.5 us before the next change
meas tran vc0 find vc at=99.5u
meas tran vy0 find v(y) at=99.5u
meas tran iy0 find i(vmy) at=99.5u
meas tran mdy0 find vdsiy at=99.5u
meas tran msy0 find satiy at=99.5u
meas tran vc63 find vc at=149.5u
meas tran vx63 find v(x) at=149.5u
meas tran vy63 find v(y) at=149.5u
meas tran qy63 find vovqy at=149.5u
meas tran qx63 find vovqx at=149.5u
meas tran vc31 find vc at=174.5u
meas tran vx31 find v(x) at=174.5u
meas tran vy31 find v(y) at=174.5u
meas tran qy31 find vovqy at=174.5u
meas tran qx31 find vovqx at=174.5u
meas tran mdy31 find vdsiy at=174.5u
meas tran msy31 find satiy at=174.5u
meas tran vc32 find vc at=199.5u
meas tran vx32 find v(x) at=199.5u
meas tran vy32 find v(y) at=199.5u
meas tran qy32 find vovqy at=199.5u
meas tran qx32 find vovqx at=199.5u
meas tran mdy32 find vdsiy at=199.5u
meas tran msy32 find satiy at=199.5u
meas tran vc55 find vc at=224.5u
meas tran vx55 find v(x) at=224.5u
meas tran vy55 find v(y) at=224.5u
meas tran vc56 find vc at=249.5u
meas tran vx56 find v(x) at=249.5u
meas tran vy56 find v(y) at=249.5u
meas tran vc57 find vc at=274.5u
meas tran vx57 find v(x) at=274.5u
meas tran vy57 find v(y) at=274.5u
meas tran vc58 find vc at=299.5u
meas tran vx58 find v(x) at=299.5u
meas tran vy58 find v(y) at=299.5u
meas tran vc59 find vc at=324.5u
meas tran vx59 find v(x) at=324.5u
meas tran vy59 find v(y) at=324.5u
meas tran vc60 find vc at=349.5u
meas tran vx60 find v(x) at=349.5u
meas tran vy60 find v(y) at=349.5u
meas tran vc61 find vc at=374.5u
meas tran vx61 find v(x) at=374.5u
meas tran vy61 find v(y) at=374.5u
meas tran vc62 find vc at=399.5u
meas tran vx62 find v(x) at=399.5u
meas tran vy62 find v(y) at=399.5u
meas tran vxy63 find vxy at=149.5u
meas tran iy63 find i(vmy) at=149.5u
meas tran ix63 find i(vmx) at=149.5u
meas tran vov1 find vovqx at=149.5u
meas tran vovin find vovi at=149.5u
meas tran mdx63 find vdsix at=149.5u
meas tran msx63 find satix at=149.5u
meas tran mdy63 find vdsiy at=149.5u
meas tran msy63 find satiy at=149.5u
meas tran dy63 find v(xd.dy) at=149.5u
meas tran dyi63 find v(xd.dyi) at=149.5u
meas tran idd avg i(vddd) from=60u to=99u

* settling: last time the error exceeds 0.5 mV after 0 -> 63 (100 us) and after 31 -> 32 (175 us)
let err63 = abs(vxy - vxy63)
meas tran tset when err63=0.5m cross=last from=100.02u to=149.5u
meas tran vxy32 find vxy at=199.5u
let err32 = abs(vxy - vxy32)
meas tran tset32 when err32=0.5m cross=last from=175.02u to=199.5u

* Y error: what the quads' Y pair sees against Vov1 + Vc; its step at code 32 adds to the string's
let ey31_mv = (qy31 - qx31 - vc31) * 1000
let ey32_mv = (qy32 - qx32 - vc32) * 1000
let ey63_mv = (qy63 - qx63 - vc63) * 1000
let dey32_mv = ey32_mv - ey31_mv
let step32_pct = ((qy32 - qx32) / (qy31 - qx31) - 1) * 100

let vc55_mv = vc55 * 1000
let vc56_mv = vc56 * 1000
let vc57_mv = vc57 * 1000
let vc58_mv = vc58 * 1000
let vc59_mv = vc59 * 1000
let vc60_mv = vc60 * 1000
let vc61_mv = vc61 * 1000
let vc62_mv = vc62 * 1000
let vc63_mv = vc63 * 1000
let vc0_mv = vc0 * 1000
let vc31_mv = vc31 * 1000
let vc32_mv = vc32 * 1000
let vxy55_mv = (vx55 - vy55) * 1000
let vxy56_mv = (vx56 - vy56) * 1000
let vxy57_mv = (vx57 - vy57) * 1000
let vxy58_mv = (vx58 - vy58) * 1000
let vxy59_mv = (vx59 - vy59) * 1000
let vxy60_mv = (vx60 - vy60) * 1000
let vxy61_mv = (vx61 - vy61) * 1000
let vxy62_mv = (vx62 - vy62) * 1000
let vxy63_mv = (vx63 - vy63) * 1000
let vds_ysh55_mv = vy55 * 1000
let vds_ysh56_mv = vy56 * 1000
let vds_ysh57_mv = vy57 * 1000
let vds_ysh58_mv = vy58 * 1000
let vds_ysh59_mv = vy59 * 1000
let vds_ysh60_mv = vy60 * 1000
let vds_ysh61_mv = vy61 * 1000
let vds_ysh62_mv = vy62 * 1000
let vds_ysh63_mv = vy63 * 1000
let vds_xsh63_mv = vx63 * 1000
let vds_sh_min_mv = vds_ysh63_mv
let k = 55
while k < 63
  let vv = vy{$&k} * 1000
  if vv < vds_sh_min_mv
    let vds_sh_min_mv = vv
  end
  let vv = vx{$&k} * 1000
  if vv < vds_sh_min_mv
    let vds_sh_min_mv = vv
  end
  let k = k + 1
end
if vds_xsh63_mv < vds_sh_min_mv
  let vds_sh_min_mv = vds_xsh63_mv
end
let vy31_mv = vy31 * 1000
let vy32_mv = vy32 * 1000
let vx32_mv = vx32 * 1000
let vov1_63_mv = vov1 * 1000
let vov_in_63_mv = vovin * 1000
let vds_miy63_mv = mdy63 * 1000
let vshift63_mv = (dyi63 - dy63) * 1000
let vdsat_miy63_mv = msy63 * 1000
let vds_mix63_mv = mdx63 * 1000
let vdsat_mix63_mv = msx63 * 1000
let sat_miy0_mv = (mdy0 - msy0) * 1000
let sat_miy31_mv = (mdy31 - msy31) * 1000
let sat_miy32_mv = (mdy32 - msy32) * 1000
let iy0_ua = iy0 * 1e6
let iy63_ua = iy63 * 1e6
let ix63_ua = ix63 * 1e6
let i_ua = idd * 1e6
let settle_us = tset * 1e6 - 100
let settle32_us = tset32 * 1e6 - 175
echo "vc0_mv = $&vc0_mv"
echo "vc31_mv = $&vc31_mv"
echo "vc32_mv = $&vc32_mv"
echo "vc55_mv = $&vc55_mv"
echo "vc56_mv = $&vc56_mv"
echo "vc57_mv = $&vc57_mv"
echo "vc58_mv = $&vc58_mv"
echo "vc59_mv = $&vc59_mv"
echo "vc60_mv = $&vc60_mv"
echo "vc61_mv = $&vc61_mv"
echo "vc62_mv = $&vc62_mv"
echo "vc63_mv = $&vc63_mv"
echo "vxy55_mv = $&vxy55_mv"
echo "vxy56_mv = $&vxy56_mv"
echo "vxy57_mv = $&vxy57_mv"
echo "vxy58_mv = $&vxy58_mv"
echo "vxy59_mv = $&vxy59_mv"
echo "vxy60_mv = $&vxy60_mv"
echo "vxy61_mv = $&vxy61_mv"
echo "vxy62_mv = $&vxy62_mv"
echo "vxy63_mv = $&vxy63_mv"
echo "vds_ysh55_mv = $&vds_ysh55_mv"
echo "vds_ysh56_mv = $&vds_ysh56_mv"
echo "vds_ysh57_mv = $&vds_ysh57_mv"
echo "vds_ysh58_mv = $&vds_ysh58_mv"
echo "vds_ysh59_mv = $&vds_ysh59_mv"
echo "vds_ysh60_mv = $&vds_ysh60_mv"
echo "vds_ysh61_mv = $&vds_ysh61_mv"
echo "vds_ysh62_mv = $&vds_ysh62_mv"
echo "vds_ysh63_mv = $&vds_ysh63_mv"
echo "vds_xsh63_mv = $&vds_xsh63_mv"
echo "vds_sh_min_mv = $&vds_sh_min_mv"
echo "vds_miy63_mv = $&vds_miy63_mv"
echo "vdsat_miy63_mv = $&vdsat_miy63_mv"
echo "vds_mix63_mv = $&vds_mix63_mv"
echo "vdsat_mix63_mv = $&vdsat_mix63_mv"
echo "sat_miy0_mv = $&sat_miy0_mv"
echo "sat_miy31_mv = $&sat_miy31_mv"
echo "sat_miy32_mv = $&sat_miy32_mv"
echo "vgs_ysh63_v = $&dy63"
echo "vshift63_mv = $&vshift63_mv"
echo "vov1_63_mv = $&vov1_63_mv"
echo "vov_in_63_mv = $&vov_in_63_mv"
echo "vy31_mv = $&vy31_mv"
echo "vy32_mv = $&vy32_mv"
echo "ey31_mv = $&ey31_mv"
echo "ey32_mv = $&ey32_mv"
echo "dey32_mv = $&dey32_mv"
echo "step32_pct = $&step32_pct"
echo "ey63_mv = $&ey63_mv"
echo "iy0_ua = $&iy0_ua"
echo "iy63_ua = $&iy63_ua"
echo "ix63_ua = $&ix63_ua"
echo "i_ua = $&i_ua"
echo "settle_us = $&settle_us"
echo "settle32_us = $&settle32_us"
.endc
.end
