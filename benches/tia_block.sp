tia_block: the transimpedance stage alone, loaded by the shaper's input

* SUPPLIES AND REFERENCES
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vss vss 0 0
* VCM as bias's divider gives it, about 50 kOhm
Vcm0 vcm0 0 {0.68*vdd}
Rvcm vcm0 vcm 50k
* IB on its own supply, so that i(Vdd) is the tia alone
Vbs vbs 0 {vdd}
Iib vbs ib dc 5u
Rib vbs ib 1G

* PHOTODIODE
Ipd inn inp dc 0 ac 1 sin(0 {ipk} 10k 200u 0 0)
Cpd inn inp 10p
.param ipk=0.375u

* DEVICE UNDER TEST
Xtia inp inn tp tn vcm ib vdd vss tia

* Load: the shaper's gin quad at a typical trim point, outputs held at VCM, and 2 pF a side of wiring
Xld tp tn ldp ldn x y vss gm_cell nf=5
Vx x 0 {0.68*vdd-0.5}
Vy y 0 {0.68*vdd-0.7}
Vldp ldp vcm0 0
Vldn ldn vcm0 0
Cw_ld_tp tp vss 2p
Cw_ld_tn tn vss 2p

.control
set num_threads=1
ac dec 20 100 100meg
let zt = abs(v(tp)-v(tn))
meas ac zt1k find zt at=1k
let zt_kohm = zt1k/1e3
echo "zt_kohm = $&zt_kohm"
let zt3 = zt1k/sqrt(2)
meas ac f3db when zt=zt3 fall=1
let bw_mhz = f3db/1e6
echo "bw_mhz = $&bw_mhz"
* THD drive: 150 mVpp differential at this corner's Zt
let ipkv = 0.075/zt1k
alterparam ipk = $&ipkv
reset
* Supply ramp 0-10 us, idle read at 150-200 us, the sine from 200 us
tran 50n 600u 0 50n
meas tran idd_avg avg i(vdd) from=150u to=200u
meas tran vtp avg v(tp) from=150u to=200u
meas tran vtn avg v(tn) from=150u to=200u
let i_ua = -idd_avg*1e6
let vcm_out = (vtp+vtn)/2
echo "i_ua = $&i_ua"
echo "vcm_out_v = $&vcm_out"
linearize v(tp) v(tn)
let vd = v(tp)-v(tn)
let t = time
let w = 2*pi*10k
let sel = t ge 400u
* Harmonics over two whole periods
let n = mean(sel)
let a1 = 2*mean(sel*vd*cos(w*t))/n
let b1 = 2*mean(sel*vd*sin(w*t))/n
let h2 = (2*mean(sel*vd*cos(2*w*t))/n)^2 + (2*mean(sel*vd*sin(2*w*t))/n)^2
let h3 = (2*mean(sel*vd*cos(3*w*t))/n)^2 + (2*mean(sel*vd*sin(3*w*t))/n)^2
let h4 = (2*mean(sel*vd*cos(4*w*t))/n)^2 + (2*mean(sel*vd*sin(4*w*t))/n)^2
let h5 = (2*mean(sel*vd*cos(5*w*t))/n)^2 + (2*mean(sel*vd*sin(5*w*t))/n)^2
let fund = sqrt(a1^2+b1^2)
let thd = 10*log10((h2+h3+h4+h5)/(fund^2))
let vpp_mv = 2*fund*1e3
echo "vout_pp_mv = $&vpp_mv"
echo "thd_db = $&thd"
* OTA input noise at 10 kHz: the differential output noise with the feedback resistors' share removed,
* divided by the noise gain |1 + Zf/Zs| (Zf = 2 Rf || Cf/2, Zs = 10 pF + ~1 pF of OTA gates, differential).
* Keep the default solver for every .noise: KLU breaks it.
noise v(tp,tn) ipd lin 1 10k 10k 1
let vr2 = onoise_r.xtia.xrf1.x0.rbody^2 + onoise_r.xtia.xrf1.x0.rhead^2 + onoise_r.xtia.xrf2.x0.rbody^2 + onoise_r.xtia.xrf2.x0.rhead^2
let vota = sqrt(onoise_spectrum^2 - vr2)
let wn = 2*pi*10k
let ng = sqrt(1 + (wn*215k*11p)^2)
let en_nv = vota/ng*1e9
echo "en_nv = $&en_nv"
let vrf_nv = sqrt(vr2)*1e9
echo "vout_rf_nv = $&vrf_nv"
* Input noise 1-100 kHz, and from 10 Hz for the datasheet
noise v(tp,tn) ipd dec 20 1k 100k
let in_pa = inoise_total*1e12
echo "in_pa = $&in_pa"
noise v(tp,tn) ipd dec 20 10 100k
let in10_pa = inoise_total*1e12
echo "in_10hz_pa = $&in10_pa"
.endc
.end
