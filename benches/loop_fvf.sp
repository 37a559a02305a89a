* loop_fvf: loop gain of xy_follower's flipped voltage followers (X and Y) at codes 0 and 63 (review case 3).
* Each follower's loop is broken at its shunt's gate (DX at MSX; DY at MSY and at the switch SWY into
* MSY2's gate) with the double-injection probe of tools/break_loop.py, in bench-side copies of the
* generated netlist:
*   python3 tools/break_loop.py build/netlist/xy_follower.spice xy_follower DX XMSX xy_follower_lbx > build/netlist/xy_follower_lbx.spice
*   python3 tools/break_loop.py build/netlist/xy_follower.spice xy_follower DY XMSY,XSWY xy_follower_lby > build/netlist/xy_follower_lby.spice
* Four copies, each with its own bias (ISTR, VCM, IB_SH) and its own shaper_core as the load: the real quads'
* current, source conductance and capacitance at that code. The core is the drawn one: signoff puts its
* extraction (signoff/atalaia.toml, shaper_core's `extracted`) in place of the schematic, so X and Y carry the
* extracted wiring, not the schematic's estimate.
.include build/netlist/xy_follower_lbx.spice
.include build/netlist/xy_follower_lby.spice
.param lb_v=0 lb_i=0 lb_s=-1

Vdd vdd0 0 {vdd}
Rdd vdd0 vdd 1
Vhi hi 0 {vdd}

* x0: X loop, code 0; x63: X loop, code 63; y0, y63: Y loop
Ibx0 0 ibx0 5u
Xbx0 ibx0 vcmx0 ibax0 ibbx0 ibcx0 istrx0 vdd 0 bias
Xtx0 0 0 0 0 0 0 ygx0 vcmx0 istrx0 vdd 0 trim_string
Xdx0 0 ygx0 xx0 yx0 vcmx0 vdd 0 xy_follower_lbx
Ibx63 0 ibx63 5u
Xbx63 ibx63 vcmx63 ibax63 ibbx63 ibcx63 istrx63 vdd 0 bias
Xtx63 hi hi hi hi hi hi ygx63 vcmx63 istrx63 vdd 0 trim_string
Xdx63 hi ygx63 xx63 yx63 vcmx63 vdd 0 xy_follower_lbx
Iby0 0 iby0 5u
Xby0 iby0 vcmy0 ibay0 ibby0 ibcy0 istry0 vdd 0 bias
Xty0 0 0 0 0 0 0 ygy0 vcmy0 istry0 vdd 0 trim_string
Xdy0 0 ygy0 xy0 yy0 vcmy0 vdd 0 xy_follower_lby
Iby63 0 iby63 5u
Xby63 iby63 vcmy63 ibay63 ibby63 ibcy63 istry63 vdd 0 bias
Xty63 hi hi hi hi hi hi ygy63 vcmy63 istry63 vdd 0 trim_string
Xdy63 hi ygy63 xy63 yy63 vcmy63 vdd 0 xy_follower_lby

* The real load: each copy's own shaper_core (all four quads on X and Y, with the drawn core's wiring),
* biased from that copy's bias block (IB_SH), inputs at VCM (the tia's output common mode), 2 pF a side on
* the outputs (the next stage).
.include build/netlist/shaper_core.spice
Xsx0 vcmx0 vcmx0 opx0 onx0 v1px0 v1nx0 xx0 yx0 vcmx0 ibbx0 vdd 0 shaper_core
Xsx63 vcmx63 vcmx63 opx63 onx63 v1px63 v1nx63 xx63 yx63 vcmx63 ibbx63 vdd 0 shaper_core
Xsy0 vcmy0 vcmy0 opy0 ony0 v1py0 v1ny0 xy0 yy0 vcmy0 ibby0 vdd 0 shaper_core
Xsy63 vcmy63 vcmy63 opy63 ony63 v1py63 v1ny63 xy63 yy63 vcmy63 ibby63 vdd 0 shaper_core
Cpx0 opx0 0 2p
Cnx0 onx0 0 2p
Cpx63 opx63 0 2p
Cnx63 onx63 0 2p
Cpy0 opy0 0 2p
Cny0 ony0 0 2p
Cpy63 opy63 0 2p
Cny63 ony63 0 2p
* IB outputs into diodes
Xl1 ibax0 ibax0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 ibax63 ibax63 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 ibay0 ibay0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl4 ibay63 ibay63 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5

.control
set num_threads=1
op
let istr_x0_ua = @m.xtx0.xmd.msky130_fd_pr__nfet_01v8[id]*1e6
let vdsx0 = v(xdx0.dx) - v(xx0)
let vdsy0 = v(xdy0.dyi) - v(yy0)
let vdsy63 = v(xdy63.dyi) - v(yy63)
echo "op_vds_in_x0_v = $&vdsx0"
echo "op_vds_in_y0_v = $&vdsy0"
echo "op_vds_in_y63_v = $&vdsy63"
echo "op_istr_ua = $&istr_x0_ua"
alterparam lb_v = 1
alterparam lb_i = 0
reset
ac dec 40 10 1g
set lbp1 = $curplot
let v1x0 = v(xdx0.dx__lb)
let i1x0 = i(v.xdx0.vlb)
let v1x63 = v(xdx63.dx__lb)
let i1x63 = i(v.xdx63.vlb)
let v1y0 = v(xdy0.dy__lb)
let i1y0 = i(v.xdy0.vlb)
let v1y63 = v(xdy63.dy__lb)
let i1y63 = i(v.xdy63.vlb)
alterparam lb_v = 0
alterparam lb_i = 1
reset
ac dec 40 10 1g
let tx0 = -1/(1 - 1/(2*({$lbp1}.i1x0*v(xdx0.dx__lb) - {$lbp1}.v1x0*i(v.xdx0.vlb)) + {$lbp1}.v1x0 + i(v.xdx0.vlb)))
let tx63 = -1/(1 - 1/(2*({$lbp1}.i1x63*v(xdx63.dx__lb) - {$lbp1}.v1x63*i(v.xdx63.vlb)) + {$lbp1}.v1x63 + i(v.xdx63.vlb)))
let ty0 = -1/(1 - 1/(2*({$lbp1}.i1y0*v(xdy0.dy__lb) - {$lbp1}.v1y0*i(v.xdy0.vlb)) + {$lbp1}.v1y0 + i(v.xdy0.vlb)))
let ty63 = -1/(1 - 1/(2*({$lbp1}.i1y63*v(xdy63.dy__lb) - {$lbp1}.v1y63*i(v.xdy63.vlb)) + {$lbp1}.v1y63 + i(v.xdy63.vlb)))
let mx0 = abs(tx0)
let mx63 = abs(tx63)
let my0 = abs(ty0)
let my63 = abs(ty63)
let px0 = 180/pi*cph(tx0)
let px63 = 180/pi*cph(tx63)
let py0 = 180/pi*cph(ty0)
let py63 = 180/pi*cph(ty63)
meas ac fux0 when mx0=1 fall=1
meas ac fux63 when mx63=1 fall=1
meas ac fuy0 when my0=1 fall=1
meas ac fuy63 when my63=1 fall=1
meas ac phx0 find px0 when mx0=1 fall=1
meas ac phx63 find px63 when mx63=1 fall=1
meas ac phy0 find py0 when my0=1 fall=1
meas ac phy63 find py63 when my63=1 fall=1
let pm_x0_deg = 180 + phx0
let pm_x63_deg = 180 + phx63
let pm_y0_deg = 180 + phy0
let pm_y63_deg = 180 + phy63
let pm_min_deg = pm_x0_deg
if pm_x63_deg < pm_min_deg
  let pm_min_deg = pm_x63_deg
end
if pm_y0_deg < pm_min_deg
  let pm_min_deg = pm_y0_deg
end
if pm_y63_deg < pm_min_deg
  let pm_min_deg = pm_y63_deg
end
let dc_x0_db = db(mx0[0])
let dc_y63_db = db(my63[0])
let ph_dc_x0 = px0[0]
let fu_x0_mhz = fux0/1e6
let fu_x63_mhz = fux63/1e6
let fu_y0_mhz = fuy0/1e6
let fu_y63_mhz = fuy63/1e6
echo "pm_x0_deg = $&pm_x0_deg"
echo "pm_x63_deg = $&pm_x63_deg"
echo "pm_y0_deg = $&pm_y0_deg"
echo "pm_y63_deg = $&pm_y63_deg"
echo "pm_min_deg = $&pm_min_deg"
echo "fu_x0_mhz = $&fu_x0_mhz"
echo "fu_x63_mhz = $&fu_x63_mhz"
echo "fu_y0_mhz = $&fu_y0_mhz"
echo "fu_y63_mhz = $&fu_y63_mhz"
echo "dc_x0_db = $&dc_x0_db"
echo "dc_y63_db = $&dc_y63_db"
echo "ph_dc_x0_deg = $&ph_dc_x0"
.endc
.end
