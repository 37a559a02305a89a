loop_tia: differential loop gain of the tia (general feedback theorem, double injection)
* The loop is broken at the OTA's input gates; lb_s = -1 drives the two probes in antiphase.
.include build/netlist/tia_lb.spice
.param lb_v=0 lb_i=0 lb_s=-1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm0 vcm0 0 {0.68*vdd}
Rvcm vcm0 vcm 50k
Vbs vbs 0 {vdd}
Iib vbs ib dc 5u
Rib vbs ib 1G
Ipd inn inp dc 0
Cpd inn inp 10p
Xtia inp inn tp tn vcm ib vdd vss tia_lb
* Load as in tia_block
Xld tp tn ldp ldn x y vss gm_cell nf=5
Vx x 0 {0.68*vdd-0.5}
Vy y 0 {0.68*vdd-0.7}
Vldp ldp vcm0 0
Vldn ldn vcm0 0
Cw_ld_tp tp vss 2p
Cw_ld_tn tn vss 2p

.control
set num_threads=1
alterparam lb_v = 1
alterparam lb_i = 0
reset
ac dec 40 10 1g
set lbp1 = $curplot
let lbv1 = v(xtia.inn__lb)
let lbi1 = i(v.xtia.vlb)
alterparam lb_v = 0
alterparam lb_i = 1
reset
ac dec 40 10 1g
let lbv2 = v(xtia.inn__lb)
let lbi2 = i(v.xtia.vlb)
let tloop = -1/(1 - 1/(2*({$lbp1}.lbi1*lbv2 - {$lbp1}.lbv1*lbi2) + {$lbp1}.lbv1 + lbi2))
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac t_dc find tmag at=100
meas ac fugf when tmag=0 fall=1
meas ac ph_ugf find tph at=fugf
let pm = 180 + ph_ugf
let ugf_mhz = fugf/1e6
echo "t_dc_db = $&t_dc"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
meas ac f180 when tph=-180 fall=1
if f180 > 0
  meas ac t180 find tmag at=f180
  let gmarg = -t180
  echo "gm_db = $&gmarg"
end
.endc
.end
