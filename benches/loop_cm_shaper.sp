* loop_cm_shaper bench: each CM loop of the shaper broken at its CMFB's input (VP at the sense device MA1,
* VN at MB1, the two probes in phase: lb_s = +1, the common-mode loop), the other CM loop closed, so that
* the loads (through CMG), the booster (through DK and J) and the pull-downs (through K) are all inside the
* loop. Double injection (tools/break_loop.py). Prints pm1_deg, pm2_deg, ugf1_mhz, ugf2_mhz.
* Needs build/netlist/{cmfb_shaper_lb,shaper_core_lb1,shaper_core_lb2}.spice (made by the Makefile); the two
* core copies are the drawn core's (build/layout/shaper_core.pex.spice: the extracted wiring on the
* schematic's hierarchy), each with one CMFB's loop broken.
.include build/netlist/cmfb_shaper_lb.spice
.include build/netlist/shaper_core_lb1.spice
.include build/netlist/shaper_core_lb2.spice
.param lb_v=0 lb_i=0 lb_s=1
.param vcm_r=0.68 vc_nom=0.2 vov1_set=0.13
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm_r*vdd}
Irep vdd rep 0.1u
Xrep rep rep xr 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
Vxr xr 0 0.45
Ex x 0 vol='v(vcm) - (v(rep) - v(xr)) - vov1_set'
Ey y 0 vol='v(x) - vc_nom'
* inputs at VCM through the tia's output impedance; outputs loaded by the next stage
Rap vcm tap 1k
Ran vcm tan 1k
Iiba vdd iba 5u
Xa tap tan oap oan vap van x y vcm iba vdd 0 shaper_core_lb1
Cap oap 0 2p
Can oan 0 2p
Rbp vcm tbp 1k
Rbn vcm tbn 1k
Iibb vdd ibb 5u
Xb tbp tbn obp obn vbp vbn x y vcm ibb vdd 0 shaper_core_lb2
Cbp obp 0 2p
Cbn obn 0 2p
.control
set num_threads=1
alterparam lb_v = 1
alterparam lb_i = 0
reset
ac dec 20 10 1g
set lbp1 = $curplot
let av1 = v(xa.xcm1.vp__lb)
let ai1 = i(v.xa.xcm1.vlb)
let bv1 = v(xb.xcm2.vp__lb)
let bi1 = i(v.xb.xcm2.vlb)
alterparam lb_v = 0
alterparam lb_i = 1
reset
ac dec 20 10 1g
let av2 = v(xa.xcm1.vp__lb)
let ai2 = i(v.xa.xcm1.vlb)
let bv2 = v(xb.xcm2.vp__lb)
let bi2 = i(v.xb.xcm2.vlb)
let t1 = -1/(1 - 1/(2*({$lbp1}.ai1*av2 - {$lbp1}.av1*ai2) + {$lbp1}.av1 + ai2))
let t2 = -1/(1 - 1/(2*({$lbp1}.bi1*bv2 - {$lbp1}.bv1*bi2) + {$lbp1}.bv1 + bi2))
let m1 = db(t1)
let m2 = db(t2)
let p1 = 180/pi*cph(t1)
let p2 = 180/pi*cph(t2)
let dc1 = m1[0]
let dc2 = m2[0]
echo "t0_1_db = $&dc1"
echo "t0_2_db = $&dc2"
meas ac ugf1 when m1=0 fall=1
meas ac ugf2 when m2=0 fall=1
meas ac ph1 find p1 at=ugf1
meas ac ph2 find p2 at=ugf2
* phase margin = 180 + phase(T) at the crossover, phase taken in (-360, 0]. Loop 2 starts at -180 deg:
* with loop 1 closed, the CM path int2 -> gfb -> int1 -> g2 -> int2 is positive (DR9), so its open loop
* has a right-half-plane pole that CMFB2 must overpower (|T2(0)| > 1 is its low-frequency margin).
let ph1w = ph1 - 360*(ph1 gt 0)
let ph2w = ph2 - 360*(ph2 gt 0)
let pm1 = 180 + ph1w
let pm2 = 180 + ph2w
let p10 = p1[0]
let p20 = p2[0]
echo "t0_1_deg = $&p10"
echo "t0_2_deg = $&p20"
let u1 = ugf1/1e6
let u2 = ugf2/1e6
echo "ugf1_mhz = $&u1"
echo "ugf2_mhz = $&u2"
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
.endc
.end
