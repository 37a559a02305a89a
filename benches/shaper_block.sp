shaper_block: shaper_core at nominal Vc, driven from TP/TN through 2 x 1 kOhm
.include build/netlist/shaper_core.spice

* ---- supplies and references (bench-side ideal sources) ----------------------------
.param vcm_r=0.68 vc_nom=0.2 vov1_set=0.13
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm_r*vdd}
* X, Y as the trim DAC's flipped followers hold them (see benches/gm_cell.sp)
Irep vdd rep 0.1u
Xrep rep rep xr 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
Vxr xr 0 0.45
Ex x 0 vol='v(vcm) - (v(rep) - v(xr)) - vov1_set'
Ey y 0 vol='v(x) - vc_nom'
* ---- drive: differential source around VCM through the tia's output impedance -----------
Vin ind 0 dc 0 ac 1 sin(0 0.15 10k)
Etp tpi 0 vol='v(vcm) + 0.5*v(ind)'
Etn tni 0 vol='v(vcm) - 0.5*v(ind)'
Rtp tpi tp 1k
Rtn tni tn 1k
* ---- device under test --------------------------------------------------------------
Vsup vdd vdds 0
Iib vdd ib 5u
Xs tp tn outp outn v1p v1n x y vcm ib vdds 0 shaper_core
Clp outp 0 2p
Cln outn 0 2p
* ---- start-up copies (same X, Y, VCM): case 1 int1 low, int2 at VDD; case 2 all nodes at VDD ----
Iib1 vdd ib1 5u
Xs1 vcm vcm o1p o1n w1p w1n x y vcm ib1 vdd 0 shaper_core
C1lp o1p 0 2p
C1ln o1n 0 2p
Iib2 vdd ib2 5u
Xs2 vcm vcm o2p o2n w2p w2n x y vcm ib2 vdd 0 shaper_core
C2lp o2p 0 2p
C2ln o2n 0 2p
.ic v(w1p)=0.2 v(w1n)=0.2 v(o1p)={vdd} v(o1n)={vdd}
.ic v(w2p)={vdd} v(w2n)={vdd} v(o2p)={vdd} v(o2n)={vdd}

.control
set num_threads=1
* ---- operating point: integrator gain a = gm / g_out (int2 node) ----
op
let gm2 = @m.xs.xg2.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xs.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let go2 = @m.xs.xg2.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xg2.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xcm2.xmplp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xs.xcm2.xmnpdp.msky130_fd_pr__nfet_01v8[gds]
let a2 = gm2/go2
let gm1 = @m.xs.xgin.xm3.msky130_fd_pr__nfet_01v8_lvt[gm] - @m.xs.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let go1 = @m.xs.xgin.xm1.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xgin.xm3.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xgfb.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xgfb.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xgq.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xgq.xm4.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xs.xcm1.xmplp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xs.xcm1.xmnpdp.msky130_fd_pr__nfet_01v8[gds]
let a1 = gm1/go1
let gmu = gm2*1e6
echo "gm_us = $&gmu"
echo "a_int = $&a2"
echo "a_int1 = $&a1"
let cm1 = (v(v1p) + v(v1n))/2
let cm2 = (v(outp) + v(outn))/2
echo "cm1_v = $&cm1"
echo "cm2_v = $&cm2"

* ---- AC: DC gain, cutoff, Q ----
ac dec 50 10 10meg
let h = v(outp,outn)/v(ind)
let hm = abs(h)
let hdb = db(h)
let ph = 180/pi*cph(h)
meas ac g_db find hdb at=10
let lvl = g_db - 3.0103
meas ac fc find frequency when hdb=lvl
meas ac f0 find frequency when ph=-90
meas ac hf0 find hm at=f0
let q = hf0/10^(g_db/20)
let fck = fc/1e3
echo "g_db = $&g_db"
echo "fc_khz = $&fck"
echo "q = $&q"
* ---- transient: supply current, THD at 10 kHz (150 mV peak in, about 300 mVpp diff out) and start-up ----
tran 0.2u 400u
let isup = i(vsup)
meas tran i_sh avg isup from=380u to=400u
let iu = (i_sh + 5e-6)*1e6
echo "i_ua = $&iu"
let cmo1 = (v(o1p) + v(o1n))/2
let cmo2 = (v(o2p) + v(o2n))/2
meas tran cm_final_v avg cmo1 from=380u to=400u
meas tran cm2_final_v avg cmo2 from=380u to=400u
let e1 = (cm_final_v - v(vcm)[0])*1e3
let e2 = (cm2_final_v - v(vcm)[0])*1e3
* the initial state as applied (2 ns), and the settling time of the output CM to within 5 mV of final
let v1s = (v(w1p) + v(w1n))/2
meas tran cm_start_v find cmo1 at=2n
meas tran v1_start_v find v1s at=2n
meas tran cm2_start_v find cmo2 at=2n
let ec1 = abs(cmo1 - cm_final_v)
let ec2 = abs(cmo2 - cm2_final_v)
meas tran ts1 when ec1=5m cross=last
meas tran ts2 when ec2=5m cross=last
let ts1u = ts1*1e6
let ts2u = ts2*1e6
echo "cm_start_v = $&cm_start_v"
echo "v1_start_v = $&v1_start_v"
echo "settle_us = $&ts1u"
echo "cm_start_allvdd_v = $&cm2_start_v"
echo "settle_allvdd_us = $&ts2u"
echo "cm_final_v = $&cm_final_v"
echo "cm_err_mv = $&e1"
echo "cm_final_allvdd_v = $&cm2_final_v"
echo "cm_err_allvdd_mv = $&e2"
linearize v(outp) v(outn)
let vo = v(outp) - v(outn)
let w = 2*pi*10e3
let tt = time
let sel = (tt ge 200u)
let n1 = mean(sel)
let c1 = 2*mean(sel*vo*sin(w*tt))/n1
let s1 = 2*mean(sel*vo*cos(w*tt))/n1
let c2 = 2*mean(sel*vo*sin(2*w*tt))/n1
let s2 = 2*mean(sel*vo*cos(2*w*tt))/n1
let c3 = 2*mean(sel*vo*sin(3*w*tt))/n1
let s3 = 2*mean(sel*vo*cos(3*w*tt))/n1
let c5 = 2*mean(sel*vo*sin(5*w*tt))/n1
let s5 = 2*mean(sel*vo*cos(5*w*tt))/n1
let h1 = sqrt(c1^2 + s1^2)
let hh = sqrt(c2^2 + s2^2 + c3^2 + s3^2 + c5^2 + s5^2)
let thd = 20*log10(hh/h1)
let vpp = 2*h1
echo "vout_pp_v = $&vpp"
echo "thd_db = $&thd"
.endc
.end
