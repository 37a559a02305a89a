string_block: trim_string fed by bias, YG loaded by two Y followers' input gates, and the Vc limiter's loop gain
* The limiter's loop is broken at MLD's gate in a bench-side copy made by the Makefile
* (build/netlist/trim_string_lb.spice); that copy runs from its own bias at code 63 with a DC supply, so
* its operating point is the settled one. The loop gain is below 1 wherever the limiter is off, and the
* phase margin is then not printed.
.include build/netlist/trim_string_lb.spice
.param lb_v=0 lb_i=0

* ---- supply ramp and bias current
Vdd vdd0 0 pwl(0 0 20u {vdd})
Rdd vdd0 vdd 1
Ibias 0 ibias pwl(0 0 20u 5u)

* ---- codes 55 to 63, 20 us each from 150 us
Vt0 t0 0 pwl(0 0 20u {vdd} 170u {vdd} 170.01u 0 190u 0 190.01u {vdd} 210u {vdd} 210.01u 0 230u 0 230.01u {vdd} 250u {vdd} 250.01u 0 270u 0 270.01u {vdd} 290u {vdd} 290.01u 0 310u 0 310.01u {vdd})
Vt1 t1 0 pwl(0 0 20u {vdd} 170u {vdd} 170.01u 0 210u 0 210.01u {vdd} 250u {vdd} 250.01u 0 290u 0 290.01u {vdd})
Vt2 t2 0 pwl(0 0 20u {vdd} 170u {vdd} 170.01u 0 250u 0 250.01u {vdd})
Vt3 t3 0 pwl(0 0 170u 0 170.01u {vdd})
Vt4 t4 0 pwl(0 0 20u {vdd})
Vt5 t5 0 pwl(0 0 20u {vdd})

* ---- device under test
Xb ibias vcm ib_tia ib_sh ib_tp istrb vdd 0 bias
Vmi istrb istr 0
Xs t0 t1 t2 t3 t4 t5 yg vcm istr vdd 0 trim_string

* ---- loads: bias outputs into diodes; two Y followers' input gates (the quads' device) on YG
Xl1 ib_tia ib_tia 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 ib_tp ib_tp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Vys ys 0 0.3
Xg1 ys yg ys 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=15.05 nf=7 ad=2.494 as=2.494 pd=19.52 ps=19.52
Xg2 ys yg ys 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=15.05 nf=7 ad=2.494 as=2.494 pd=19.52 ps=19.52

* ---- loop-gain copy at code 63
Vdd2 vdd2 0 {vdd}
Ibias2 0 ibias2 5u
Xb2 ibias2 vcm2 ib2a ib2b ib2c istr2 vdd2 0 bias
Xs2 vdd2 vdd2 vdd2 vdd2 vdd2 vdd2 yg2 vcm2 istr2 vdd2 0 trim_string_lb
Xl4 ib2a ib2a 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl5 ib2b ib2b 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl6 ib2c ib2c 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xg3 ys yg2 ys 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=15.05 nf=7 ad=2.494 as=2.494 pd=19.52 ps=19.52
Xg4 ys yg2 ys 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=15.05 nf=7 ad=2.494 as=2.494 pd=19.52 ps=19.52

.control
set num_threads=1

* ---- loop gain of the limiter
op
let lim_op_istr_ua = @m.xs2.xmd.msky130_fd_pr__nfet_01v8[id] * 1e6
let lim_op_vc63_mv = (v(vcm2) - v(yg2)) * 1000
echo "lim_op_istr_ua = $&lim_op_istr_ua"
echo "lim_op_vc63_mv = $&lim_op_vc63_mv"
alterparam lb_v = 1
alterparam lb_i = 0
reset
ac dec 40 10 100meg
set lbp1 = $curplot
let v1 = v(xs2.lc__lb)
let i1 = i(v.xs2.vlb)
alterparam lb_v = 0
alterparam lb_i = 1
reset
ac dec 40 10 100meg
let tl = -1/(1 - 1/(2*({$lbp1}.i1*v(xs2.lc__lb) - {$lbp1}.v1*i(v.xs2.vlb)) + {$lbp1}.v1 + i(v.xs2.vlb)))
let mt = abs(tl)
let pt = 180/pi*cph(tl)
let lim_t0_db = db(mt[0])
echo "lim_t0_db = $&lim_t0_db"
if mt[0] > 1
  meas ac fu when mt=1 fall=1
  meas ac phu find pt when mt=1 fall=1
  let pm_lim_deg = 180 + phu
  let fu_lim_khz = fu / 1e3
  echo "pm_lim_deg = $&pm_lim_deg"
  echo "fu_lim_khz = $&fu_lim_khz"
end
alterparam lb_v = 0
alterparam lb_i = 0
reset

* ---- settled string: every tap, the ratio, ISTR and the limiter's state
save v(vcm) v(yg) v(xs.lc) i(vmi) @m.xs.xmld.msky130_fd_pr__pfet_01v8_lvt[id] v(xs.tap0) v(xs.tap1) v(xs.tap2) v(xs.tap3) v(xs.tap4) v(xs.tap5) v(xs.tap6) v(xs.tap7) v(xs.tap8) v(xs.tap9) v(xs.tap10) v(xs.tap11) v(xs.tap12) v(xs.tap13) v(xs.tap14) v(xs.tap15) v(xs.tap16) v(xs.tap17) v(xs.tap18) v(xs.tap19) v(xs.tap20) v(xs.tap21) v(xs.tap22) v(xs.tap23) v(xs.tap24) v(xs.tap25) v(xs.tap26) v(xs.tap27) v(xs.tap28) v(xs.tap29) v(xs.tap30) v(xs.tap31) v(xs.tap32) v(xs.tap33) v(xs.tap34) v(xs.tap35) v(xs.tap36) v(xs.tap37) v(xs.tap38) v(xs.tap39) v(xs.tap40) v(xs.tap41) v(xs.tap42) v(xs.tap43) v(xs.tap44) v(xs.tap45) v(xs.tap46) v(xs.tap47) v(xs.tap48) v(xs.tap49) v(xs.tap50) v(xs.tap51) v(xs.tap52) v(xs.tap53) v(xs.tap54) v(xs.tap55) v(xs.tap56) v(xs.tap57) v(xs.tap58) v(xs.tap59) v(xs.tap60) v(xs.tap61) v(xs.tap62) v(xs.tap63)
tran 50n 330u
let vc = v(vcm) - v(yg)
meas tran istr avg i(vmi) from=140u to=145u
meas tran lc find v(xs.lc) at=145u
meas tran idiv find @m.xs.xmld.msky130_fd_pr__pfet_01v8_lvt[id] at=145u
meas tran vyg55 find vc at=169u
meas tran vyg56 find vc at=189u
meas tran vyg57 find vc at=209u
meas tran vyg58 find vc at=229u
meas tran vyg59 find vc at=249u
meas tran vyg60 find vc at=269u
meas tran vyg61 find vc at=289u
meas tran vyg62 find vc at=309u
meas tran vyg63 find vc at=329u
let vcmv = v(vcm)
let it = 0
while time[it] < 145u
  let it = it + 1
end
let rmin = 10
let rmax = 0
let k = 0
while k < 64
  let a = vcmv[it] - v(xs.tap{$&k})[it]
  let amv = a * 1000
  echo "vc_mv_c$&k = $&amv"
  if k > 0
    let rr = a / b
    if rr < rmin
      let rmin = rr
    end
    if rr > rmax
      let rmax = rr
    end
  end
  let b = a
  let k = k + 1
end
let istr_ua = istr * 1e6
let lim_feed_pct = abs(idiv) / istr * 100
echo "ratio_min = $&rmin"
echo "ratio_max = $&rmax"
echo "istr_ua = $&istr_ua"
echo "lim_lc_v = $&lc"
echo "lim_feed_pct = $&lim_feed_pct"
let vc55_mv = vyg55 * 1000
echo "vc55_mv = $&vc55_mv"
let vc56_mv = vyg56 * 1000
echo "vc56_mv = $&vc56_mv"
let vc57_mv = vyg57 * 1000
echo "vc57_mv = $&vc57_mv"
let vc58_mv = vyg58 * 1000
echo "vc58_mv = $&vc58_mv"
let vc59_mv = vyg59 * 1000
echo "vc59_mv = $&vc59_mv"
let vc60_mv = vyg60 * 1000
echo "vc60_mv = $&vc60_mv"
let vc61_mv = vyg61 * 1000
echo "vc61_mv = $&vc61_mv"
let vc62_mv = vyg62 * 1000
echo "vc62_mv = $&vc62_mv"
let vc63_mv = vyg63 * 1000
echo "vc63_mv = $&vc63_mv"
.endc
.end
