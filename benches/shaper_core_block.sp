shaper_core_block: the drawn shaper core's extraction beside its schematic, AC at Vc 0.2 V
* shaper_core_ann is layout/annotate.py's netlist (the schematic's hierarchy with the extraction's
* capacitors), the one the channel's benches simulate.
.include build/netlist/shaper_core.spice
.include build/layout/shaper_core_sch.spice
.include build/layout/shaper_core_ann.spice
.include build/netlist/gm_cell.spice
.include build/netlist/cmfb_shaper.spice

* ---- supplies and references (bench-side sources at the block's ports) ----------------------------
.param vcm_r=0.68 vc_nom=0.2 vov1_set=0.13
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm_r*vdd}
* X one quad-device VGS (a diode replica at 0.1 uA, the trim DAC's follower input) plus Vov1 below
* VCM, Y a further Vc below X: the levels the trim DAC's flipped followers hold (benches/shaper_block.sp)
Irep vdd rep 0.1u
Xrep rep rep xr 0 sky130_fd_pr__nfet_01v8_lvt L=16 W=2.15 nf=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88
Vxr xr 0 0.45
Ex x 0 vol='v(vcm) - (v(rep) - v(xr)) - vov1_set'
Ey y 0 vol='v(x) - vc_nom'
* ---- drive: differential source around VCM through the tia's output impedance -------------------
Vin ind 0 dc 0 ac 1
Etp tpi 0 vol='v(vcm) + 0.5*v(ind)'
Etn tni 0 vol='v(vcm) - 0.5*v(ind)'
Rtp tpi tp 1k
Rtn tni tn 1k
* ---- device under test ------------------------------------------------------------------------------
Iib vdd ib 5u
Xs tp tn outp outn v1p v1n x y vcm ib vdd 0 shaper_core
Clp outp 0 2p
Cln outn 0 2p
Iibs vdd ibs 5u
Xsch tp tn soutp soutn sv1p sv1n x y vcm ibs vdd 0 shaper_core_sch
Cslp soutp 0 2p
Csln soutn 0 2p
Iiba vdd iba 5u
Xann tp tn aoutp aoutn av1p av1n x y vcm iba vdd 0 shaper_core_ann
Calp aoutp 0 2p
Caln aoutn 0 2p

.control
set num_threads=1
op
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
let hs = v(soutp,soutn)/v(ind)
let hsm = abs(hs)
let hsdb = db(hs)
let phs = 180/pi*cph(hs)
meas ac gs_db find hsdb at=10
let lvls = gs_db - 3.0103
meas ac fcs find frequency when hsdb=lvls
meas ac f0s find frequency when phs=-90
meas ac hf0s find hsm at=f0s
let qs = hf0s/10^(gs_db/20)
let fcsk = fcs/1e3
let shift = 100*abs(fc/fcs - 1)
let ha = v(aoutp,aoutn)/v(ind)
let hadb = db(ha)
meas ac ga_db find hadb at=10
let lvla = ga_db - 3.0103
meas ac fca find frequency when hadb=lvla
let fcak = fca/1e3
let anndiff = 100*abs(fca/fc - 1)
echo "g_db = $&g_db"
echo "fc_khz = $&fck"
echo "q = $&q"
echo "g_sch_db = $&gs_db"
echo "fc_sch_khz = $&fcsk"
echo "q_sch = $&qs"
echo "fc_shift_pct = $&shift"
echo "fc_ann_khz = $&fcak"
echo "fc_ann_pct = $&anndiff"
.endc
.end
