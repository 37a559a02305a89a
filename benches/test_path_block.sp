test_path_block: test_path alone, buffer bandwidth (AC), then the drivers and each mux node (transient)
* INP and INN are held at VCM by ideal sources standing for the tia's virtual grounds, and the tia's output
* is taken as 2 Rf times the differential input current.
.param vcmv = {0.68*vdd}

* ---- supply and bias
Vdd vdd0 0 {vdd}
Rdd vdd0 vdd 1
Ib 0 ib 5u
Rib ib 0 1G

* ---- observed nodes
Vop sop 0 dc {vcmv} ac 1
Rop sop outp 1k
Von son 0 {vcmv}
Ron son outn 1k
Vtp stp 0 {vcmv}
Rtp stp tp 1k
Vtn stn 0 {vcmv}
Rtn stn tn 1k
Vv1p sv1p 0 {vcmv}
Rv1p sv1p v1p 1k
Vv1n sv1n 0 {vcmv}
Rv1n sv1n v1n 1k
Vy sy 0 0.35
Ry sy y 1k
* tia stand-in: virtual grounds at VCM
Vinp inp vg 0
Vinn inn vg 0
Vvg vg 0 {vcmv}

* ---- logic
Vden lden 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 60u {vdd} 60.01u 0)
Vdp ldp 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0)
Vdn ldn 0 dc 0 pwl(0 0 40u 0 40.01u {vdd} 60u {vdd} 60.01u 0)
Vben lben 0 dc {vdd} pwl(0 0 60u 0 60.01u {vdd} 95u {vdd} 95.01u 0)
Vs1 ls1 0 dc {vdd} pwl(0 0 60u 0 60.01u {vdd} 65u {vdd} 65.01u 0)
Vs2 ls2 0 dc 0 pwl(0 0 65u 0 65.01u {vdd} 70u {vdd} 70.01u 0)
Vs3 ls3 0 dc 0 pwl(0 0 70u 0 70.01u {vdd} 75u {vdd} 75.01u 0)
Vs4 ls4 0 dc 0 pwl(0 0 75u 0 75.01u {vdd} 80u {vdd} 80.01u 0)
Vs5 ls5 0 dc 0 pwl(0 0 80u 0 80.01u {vdd} 85u {vdd} 85.01u 0)
Vs6 ls6 0 dc 0 pwl(0 0 85u 0 85.01u {vdd} 90u {vdd} 90.01u 0)
Vs7 ls7 0 dc 0 pwl(0 0 90u 0 90.01u {vdd} 95u {vdd} 95.01u 0)
Rden lden den 100
Rdp ldp dp 100
Rdn ldn dn 100
Rben lben ben 100
Rs1 ls1 s1 100
Rs2 ls2 s2 100
Rs3 ls3 s3 100
Rs4 ls4 s4 100
Rs5 ls5 s5 100
Rs6 ls6 s6 100
Rs7 ls7 s7 100

* ---- device under test and TOUT load
Xt dp dn den ben s1 s2 s3 s4 s5 s6 s7 inp inn outp outn tp tn v1p v1n y tout ib vdd 0 test_path
Cl tout 0 10p
Rl tout 0 1Meg

.control
set num_threads=1
ac dec 20 1k 1g
let g = abs(v(tout))
let g0 = g[0]
let glim = g0/sqrt(2)
meas ac buf_bw when g=glim fall=1
let buf_gain = g0
let buf_bw_mhz = buf_bw/1e6
echo "buf_bw_mhz = $&buf_bw_mhz"
echo "buf_gain = $&buf_gain"
save v(tout) v(outp) v(outn) v(tp) v(tn) v(v1p) v(v1n) v(y) i(vdd) i(vinp) i(vinn)
tran 20n 100u
let zdiff = 100k*(i(vinp) - i(vinn))
meas tran zp find zdiff at=38u
meas tran zn find zdiff at=58u
meas tran zoff find zdiff at=18u
meas tran ioff avg i(vdd) from=10u to=20u
meas tran ioff2 avg i(vdd) from=98u to=100u
meas tran ion avg i(vdd) from=62u to=64u
meas tran iden avg i(vdd) from=30u to=38u
meas tran toff find v(tout) at=19.9u
let o1 = v(tout) - v(outp)
let o2 = v(tout) - v(outn)
let o3 = v(tout) - v(tp)
let o4 = v(tout) - v(tn)
let o5 = v(tout) - v(v1p)
let o6 = v(tout) - v(v1n)
let o7 = v(tout) - v(y)
meas tran m1 find o1 at=64.5u
meas tran m2 find o2 at=69.5u
meas tran m3 find o3 at=74.5u
meas tran m4 find o4 at=79.5u
meas tran m5 find o5 at=84.5u
meas tran m6 find o6 at=89.5u
meas tran m7 find o7 at=94.5u
let step_mvpp = abs(zp - zn)*1000
let step_off_mv = zoff*1000
let i_off_ua = -ioff*1e6
let i_off_end_ua = -ioff2*1e6
let i_on_ua = -ion*1e6
let i_den_ua = -iden*1e6
let tout_off_ua = toff/1e6*1e6
* (TOUT voltage left on the 1 MOhm load when off, as current)
let off_outp_mv = m1*1000
let off_outn_mv = m2*1000
let off_tp_mv = m3*1000
let off_tn_mv = m4*1000
let off_v1p_mv = m5*1000
let off_v1n_mv = m6*1000
let off_y_mv = m7*1000
echo "step_mvpp = $&step_mvpp"
echo "step_off_mv = $&step_off_mv"
echo "tout_off_ua = $&tout_off_ua"
echo "i_on_ua = $&i_on_ua"
echo "i_off_ua = $&i_off_ua"
echo "i_off_end_ua = $&i_off_end_ua"
echo "i_den_ua = $&i_den_ua"
echo "off_outp_mv = $&off_outp_mv"
echo "off_outn_mv = $&off_outn_mv"
echo "off_tp_mv = $&off_tp_mv"
echo "off_tn_mv = $&off_tn_mv"
echo "off_v1p_mv = $&off_v1p_mv"
echo "off_v1n_mv = $&off_v1n_mv"
echo "off_y_mv = $&off_y_mv"
.endc
.end
