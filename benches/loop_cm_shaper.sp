loop_cm_shaper: each common-mode loop of the shaper, broken at its CMFB's input, inside a copy of the channel
* Each copy is the channel in normal mode around one loop-broken core (build/netlist/shaper_core_lbN.spice,
* made by the Makefile from the drawn core's extraction), at code 0 or 63. The X and Y followers' output
* impedance is inside the CM loop: a CM move of V1 or OUT moves the quads' current into X and Y.
.include build/netlist/cmfb_shaper_lb.spice
.include build/netlist/shaper_core_lb1.spice
.include build/netlist/shaper_core_lb2.spice
.param lb_v=0 lb_i=0 lb_s=1
Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}

* One copy of the channel around a core at code C (trim pins all 0 or all 1): every block but the core,
* whose nets are the ports; each copy's core (shaper_core_lb1 or _lb2) is instantiated beside it.
.subckt lcm_ch T VDD tp tn outp outn v1p v1n x y vcm ibs
Ib 0 ibias dc 5u
Rb ibias 0 1G
Xbias ibias vcm ibt ibs ibp istr VDD 0 bias
Cpd inn inp 10p
Xtia inp inn tp tn vcm ibt VDD 0 tia
Xstr T T T T T T yg vcm istr VDD 0 trim_string
Xfol T yg x y vcm VDD 0 xy_follower
Xtp 0 0 0 0 0 0 0 0 0 0 0 inp inn outp outn tp tn v1p v1n y tout ibp VDD 0 test_path
Clp outp 0 2p
Cln outn 0 2p
Cto tout 0 10p
Rto tout 0 1Meg
Cwv vcm 0 0.2p
Cwtp tp 0 0.1p
Cwtn tn 0 0.1p
Cwx x 0 0.1p
Cwy y 0 0.1p
.ends lcm_ch
* a: loop 1 broken (core copy lb1); b: loop 2 (lb2); at codes 0 and 63
Xa0 0 vdd tpa0 tna0 opa0 ona0 v1pa0 v1na0 xa0 ya0 vcma0 ibsa0 lcm_ch
Xsa0 tpa0 tna0 opa0 ona0 v1pa0 v1na0 xa0 ya0 vcma0 ibsa0 vdd 0 shaper_core_lb1
Xa63 hi vdd tpa63 tna63 opa63 ona63 v1pa63 v1na63 xa63 ya63 vcma63 ibsa63 lcm_ch
Xsa63 tpa63 tna63 opa63 ona63 v1pa63 v1na63 xa63 ya63 vcma63 ibsa63 vdd 0 shaper_core_lb1
Xb0 0 vdd tpb0 tnb0 opb0 onb0 v1pb0 v1nb0 xb0 yb0 vcmb0 ibsb0 lcm_ch
Xsb0 tpb0 tnb0 opb0 onb0 v1pb0 v1nb0 xb0 yb0 vcmb0 ibsb0 vdd 0 shaper_core_lb2
Xb63 hi vdd tpb63 tnb63 opb63 onb63 v1pb63 v1nb63 xb63 yb63 vcmb63 ibsb63 lcm_ch
Xsb63 tpb63 tnb63 opb63 onb63 v1pb63 v1nb63 xb63 yb63 vcmb63 ibsb63 vdd 0 shaper_core_lb2

.control
set num_threads=1
alterparam lb_v = 1
alterparam lb_i = 0
reset
ac dec 20 10 1g
set lbp1 = $curplot
let a0v1 = v(xsa0.xcm1.vp__lb)
let a0i1 = i(v.xsa0.xcm1.vlb)
let a63v1 = v(xsa63.xcm1.vp__lb)
let a63i1 = i(v.xsa63.xcm1.vlb)
let b0v1 = v(xsb0.xcm2.vp__lb)
let b0i1 = i(v.xsb0.xcm2.vlb)
let b63v1 = v(xsb63.xcm2.vp__lb)
let b63i1 = i(v.xsb63.xcm2.vlb)
alterparam lb_v = 0
alterparam lb_i = 1
reset
ac dec 20 10 1g
let a0v2 = v(xsa0.xcm1.vp__lb)
let a0i2 = i(v.xsa0.xcm1.vlb)
let a63v2 = v(xsa63.xcm1.vp__lb)
let a63i2 = i(v.xsa63.xcm1.vlb)
let b0v2 = v(xsb0.xcm2.vp__lb)
let b0i2 = i(v.xsb0.xcm2.vlb)
let b63v2 = v(xsb63.xcm2.vp__lb)
let b63i2 = i(v.xsb63.xcm2.vlb)
let ta0 = -1/(1 - 1/(2*({$lbp1}.a0i1*a0v2 - {$lbp1}.a0v1*a0i2) + {$lbp1}.a0v1 + a0i2))
let ta63 = -1/(1 - 1/(2*({$lbp1}.a63i1*a63v2 - {$lbp1}.a63v1*a63i2) + {$lbp1}.a63v1 + a63i2))
let tb0 = -1/(1 - 1/(2*({$lbp1}.b0i1*b0v2 - {$lbp1}.b0v1*b0i2) + {$lbp1}.b0v1 + b0i2))
let tb63 = -1/(1 - 1/(2*({$lbp1}.b63i1*b63v2 - {$lbp1}.b63v1*b63i2) + {$lbp1}.b63v1 + b63i2))
let ma0 = db(ta0)
let ma63 = db(ta63)
let mb0 = db(tb0)
let mb63 = db(tb63)
let pa0 = 180/pi*cph(ta0)
let pa63 = 180/pi*cph(ta63)
let pb0 = 180/pi*cph(tb0)
let pb63 = 180/pi*cph(tb63)
let dca0 = ma0[0]
let dca63 = ma63[0]
let dcb0 = mb0[0]
let dcb63 = mb63[0]
echo "t0_1_c0_db = $&dca0"
echo "t0_1_c63_db = $&dca63"
echo "t0_2_c0_db = $&dcb0"
echo "t0_2_c63_db = $&dcb63"
meas ac ua0 when ma0=0 fall=1
meas ac ua63 when ma63=0 fall=1
meas ac ub0 when mb0=0 fall=1
meas ac ub63 when mb63=0 fall=1
meas ac pha0 find pa0 at=ua0
meas ac pha63 find pa63 at=ua63
meas ac phb0 find pb0 at=ub0
meas ac phb63 find pb63 at=ub63
* phase margin = 180 + phase(T) at the crossover, phase taken in (-360, 0]. Loop 2 starts at -180 deg:
* with loop 1 closed, the CM path int2 -> gfb -> int1 -> g2 -> int2 is positive (DR9), so its open loop
* has a right-half-plane pole that CMFB2 must overpower (|T2(0)| > 1 is its low-frequency margin).
let pm1_c0 = 180 + pha0 - 360*(pha0 gt 0)
let pm1_c63 = 180 + pha63 - 360*(pha63 gt 0)
let pm2_c0 = 180 + phb0 - 360*(phb0 gt 0)
let pm2_c63 = 180 + phb63 - 360*(phb63 gt 0)
let pm1 = pm1_c0
if pm1_c63 < pm1_c0
  let pm1 = pm1_c63
end
let pm2 = pm2_c0
if pm2_c63 < pm2_c0
  let pm2 = pm2_c63
end
let u1c0 = ua0/1e6
let u1c63 = ua63/1e6
let u2c0 = ub0/1e6
let u2c63 = ub63/1e6
echo "ugf1_c0_mhz = $&u1c0"
echo "ugf1_c63_mhz = $&u1c63"
echo "ugf2_c0_mhz = $&u2c0"
echo "ugf2_c63_mhz = $&u2c63"
echo "pm1_c0_deg = $&pm1_c0"
echo "pm1_c63_deg = $&pm1_c63"
echo "pm2_c0_deg = $&pm2_c0"
echo "pm2_c63_deg = $&pm2_c63"
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
.endc
.end
