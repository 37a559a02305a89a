bias_block: bias alone from a supply ramp, each output into a diode like its block's

* ---- sources
Vdd vdd0 0 pwl(0 0 20u {vdd})
Rdd vdd0 vdd 1
Ibias 0 ibias pwl(0 0 20u 5u)
Rbias ibias 0 1G

* ---- device under test
Xb ibias vcm ib_tia ib_sh ib_tp istr vdd 0 bias

* ---- loads: each block's 5 uA NMOS diode, trim_string's ISTR diode; ammeters in series
Vm1 ib_tia l1 0
Vm2 ib_sh l2 0
Vm3 ib_tp l3 0
Vm4 istr l4 0
Xl1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl3 l3 l3 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=1.45 as=1.74 pd=12.9 ps=15.5
Xl4 l4 l4 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vcm) i(vdd) i(vm1) i(vm2) i(vm3) i(vm4) v(vdd) v(xb.na) v(xb.nb) v(xb.nr) @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[vth] @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 0.1u 200u
meas tran vcm_v avg v(vcm) from=180u to=200u
meas tran ib_tia_ua avg i(vm1) from=180u to=200u
meas tran ib_sh_ua avg i(vm2) from=180u to=200u
meas tran ib_tp_ua avg i(vm3) from=180u to=200u
meas tran istr_ua avg i(vm4) from=180u to=200u
meas tran idd avg i(vdd) from=180u to=200u
meas tran t_up when i(vm4)=0.5e-6 rise=1
let ib_tia = ib_tia_ua*1e6
let ib_sh = ib_sh_ua*1e6
let ib_tp = ib_tp_ua*1e6
let istr = istr_ua*1e6
let itot = -idd*1e6
let iown = itot - ib_tia - ib_sh - ib_tp
let tup = t_up*1e6
let vov1 = v(xb.na) - @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[vth]
meas tran ref_a avg @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[id] from=180u to=200u
meas tran vov_mr1 avg vov1 from=180u to=200u
let vsd4 = v(vdd) - v(xb.na)
let vsd5 = v(vdd) - v(xb.nb)
let vds2 = v(xb.nb) - v(xb.nr)
meas tran vsd_mp4 avg vsd4 from=180u to=200u
meas tran vsd_mp5 avg vsd5 from=180u to=200u
meas tran vds_mr2 avg vds2 from=180u to=200u
let ref_ua = ref_a*1e6
let vov_mr1_mv = vov_mr1*1e3
let vsd_mp4_mv = vsd_mp4*1e3
let vsd_mp5_mv = vsd_mp5*1e3
let vds_mr2_mv = vds_mr2*1e3
echo "vcm_v = $&vcm_v"
echo "ib_tia_ua = $&ib_tia"
echo "ib_sh_ua = $&ib_sh"
echo "ib_tp_ua = $&ib_tp"
echo "istr_ua = $&istr"
echo "i_ua = $&itot"
echo "i_own_ua = $&iown"
echo "startup_us = $&tup"
echo "ref_ua = $&ref_ua"
echo "vov_mr1_mv = $&vov_mr1_mv"
echo "vsd_mp4_mv = $&vsd_mp4_mv"
echo "vsd_mp5_mv = $&vsd_mp5_mv"
echo "vds_mr2_mv = $&vds_mr2_mv"
.endc
.end
