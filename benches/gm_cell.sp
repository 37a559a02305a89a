gm_cell: one Oki quad with its outputs held at VCM, and with its cmfb_shaper load for noise

* ---- supplies and references (bench-side ideal sources) -------------------------------
.param vcm_r=0.68 vc_nom=0.2 vov1_set=0.13
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm_r*vdd}
* X and Y as the trim DAC's flipped followers hold them: VX = VCM - VGS(replica near threshold) - Vov1,
* so Vov1 follows the set value at every corner (threshold and body effect of the replica cancel).
Irep vdd rep 0.1u
Xrep rep rep xr 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
Vxr xr 0 0.45
Ex x 0 vol='v(vcm) - (v(rep) - v(xr)) - vov1_set'
Vvc vcn 0 {vc_nom}
Ey y 0 vol='v(x) - v(vcn)'
* temperature of the run, for 4kT
Btk tk 0 v=temper
* ---- input: differential source around VCM through 2 x 1 kOhm (the tia's output impedance) ----
Vin ind 0 dc 0 ac 1 sin(0 0.15 10k)
Vdd2 vdm 0 0
Einp ip 0 vol='v(vcm) + 0.5*v(ind) + 0.5*v(vdm)'
Einn in 0 vol='v(vcm) - 0.5*v(ind) - 0.5*v(vdm)'
Rsp ip inp 1k
Rsn in inn 1k
* ---- device under test with ideal loads: outputs held at VCM, currents read ----------------
Xq inp inn outp outn x y 0 gm_cell nf=5
Vop outp vcm 0
Von outn vcm 0
* net current into OUTP minus into OUTN (positive transconductance convention of the interface)
Bid id 0 v='i(vop) - i(von)'
* ---- the same quad with its cmfb_shaper load (noise) -------------------------------------
Vnin nd 0 dc 0 ac 1
Enp np 0 vol='v(vcm) + 0.5*v(nd)'
Enn nn 0 vol='v(vcm) - 0.5*v(nd)'
Xq2 np nn o2p o2n x y 0 gm_cell nf=5
Xl2 o2p o2n vcm ib2 vdd 0 cmfb_shaper nl=7
Iib vdd ib2 2.5u
Cop o2p 0 20p
Con o2n 0 20p

.control
set num_threads=1
* idle current and Vov1 from a short transient (no signal)
tran 1u 20u
let iq = -(i(vop) + i(von))
meas tran i_q avg iq from=10u to=20u
let vgs1 = v(vcm) - v(x)
meas tran vgs1_v avg vgs1 from=10u to=20u
let ium = i_q*1e6
set ium = $&ium
set vgs1 = $&vgs1_v
op
let vth1 = @m.xq.xm1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov1 = $vgs1 - vth1
echo "i_ua = $ium"
echo "vov1_v = $&vov1"
echo "vx_v = $&v(x)"
echo "vy_v = $&v(y)"
* gm against Vc: two DC sweeps of Vc at vd = +-1 mV, outputs held
alter vdd2 dc = 1m
dc vvc 0.11 0.32 0.01
set pp = $curplot
alter vdd2 dc = -1m
dc vvc 0.11 0.32 0.01
let gms = ({$pp}.v(id) - v(id))/2m
let vcs = v(vcn)
let slope = mean(gms*vcs)/mean(vcs*vcs)
let dev = abs(gms/(slope*vcs) - 1)*100
let errmax = vecmax(dev)
echo "gm_lin_err_pct = $&errmax"

let gm0s = gms[9]
let gmu = gm0s*1e6
set gm0 = $&gm0s
echo "gm_us = $&gmu"
* HD3 of one quad at 75 mV peak per side (150 mV peak differential), 10 kHz
alter vdd2 dc = 0
tran 0.5u 300u 100u
linearize v(id)
let w = 2*pi*10e3
let a1 = 2*sqrt(mean(v(id)*sin(w*time))^2 + mean(v(id)*cos(w*time))^2)
let a3 = 2*sqrt(mean(v(id)*sin(3*w*time))^2 + mean(v(id)*cos(3*w*time))^2)
let hd3 = 20*log10(a3/a1)
echo "hd3_db = $&hd3"
* xi: input-referred noise of the quad with its cmfb_shaper load over 4kT/gm
op
set tk = $&v(tk)
let cml = (v(o2p) + v(o2n))/2
echo "cm_load_v = $&cml"
noise v(o2p,o2n) vnin dec 20 1k 100k
let kt4 = 4*1.380649e-23*(273.15 + $tk)
let xi = (inoise_total^2/99e3)*$gm0/kt4
echo "xi = $&xi"
setplot previous
let kt4 = 4*1.380649e-23*(273.15 + $tk)
let sin2 = inoise_spectrum^2
let n = length(sin2)
let xi_th = sin2[n-1]*$gm0/kt4
echo "xi_100k = $&xi_th"
.endc
.end
