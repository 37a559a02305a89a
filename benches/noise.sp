noise: input-referred noise of the whole channel, 1 to 100 kHz, 10 pF photodiode, at the trimmed code
* Default sparse solver: KLU breaks .noise.
* Each figure is printed as soon as it is computed, because a later .noise makes a new current plot.
.include benches/inc/channel.inc
.include benches/inc/clock.inc
.include benches/inc/idle_pins.inc
.include benches/inc/logic_in_reset.inc
.control
set num_threads=1
set trim_temp = 27
.include benches/inc/trim_search.inc
option temp = $bench_temp
noise v(outp, outn) ipd dec 50 1k 100k 1
let in_t = inoise_total * 1e12
echo "in_pa = $&in_t"
* ---- per-block split of in_pa: ngspice's own per-device integrated input noise (inoise_total.<device>,
* from the summary point of the same run), summed in power per instance group. The named groups are
* the shaper's quads, loads and CMFBs, the tia's transistors and Rf; in_rest_pa is what they leave of
* in_pa (bias, trim_string, xy_follower, test path, logic and bench sources), and split_sum_pct the named groups'
* share of in_pa^2 in percent: it shows that nothing that matters is left unnamed.
set dp = inoise_total.m.xdut
* the shaper's devices are named below its instance (xg2.xm1...), not as xsh.xg2.xm1...: signoff turns a
* word that starts with a drawn cell's instance (xsh.x...) into the flat extraction's xsh.xg2_xm1..., and
* the core that these benches simulate keeps the schematic's hierarchy (layout/annotate.py)
set ds = inoise_total.m.xdut.xsh
let nsum = 0
let ng = 0
set devs = ( xg2.xm1.msky130_fd_pr__nfet_01v8_lvt xg2.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xg2.xm3.msky130_fd_pr__nfet_01v8_lvt xg2.xm4.msky130_fd_pr__nfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_g2_pa = $&ngp"
let ng = 0
set devs = ( xgq.xm1.msky130_fd_pr__nfet_01v8_lvt xgq.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xgq.xm3.msky130_fd_pr__nfet_01v8_lvt xgq.xm4.msky130_fd_pr__nfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_gq_pa = $&ngp"
let ng = 0
set devs = ( xgin.xm1.msky130_fd_pr__nfet_01v8_lvt xgin.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xgin.xm3.msky130_fd_pr__nfet_01v8_lvt xgin.xm4.msky130_fd_pr__nfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_gin_pa = $&ngp"
let ng = 0
set devs = ( xgfb.xm1.msky130_fd_pr__nfet_01v8_lvt xgfb.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xgfb.xm3.msky130_fd_pr__nfet_01v8_lvt xgfb.xm4.msky130_fd_pr__nfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_gfb_pa = $&ngp"
let ng = 0
set devs = ( xcm1.xmplp.msky130_fd_pr__pfet_01v8_lvt xcm1.xmpln.msky130_fd_pr__pfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_int1_loads_pa = $&ngp"
let ng = 0
set devs = ( xcm2.xmplp.msky130_fd_pr__pfet_01v8_lvt xcm2.xmpln.msky130_fd_pr__pfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_int2_loads_pa = $&ngp"
let ng = 0
set devs = ( xcm1.xma1.msky130_fd_pr__nfet_01v8_lvt xcm1.xma2.msky130_fd_pr__nfet_01v8_lvt
+ xcm1.xmb1.msky130_fd_pr__nfet_01v8_lvt xcm1.xmb2.msky130_fd_pr__nfet_01v8_lvt
+ xcm1.xmnb.msky130_fd_pr__nfet_01v8 xcm1.xmnk.msky130_fd_pr__nfet_01v8
+ xcm1.xmnpdn.msky130_fd_pr__nfet_01v8 xcm1.xmnpdp.msky130_fd_pr__nfet_01v8
+ xcm1.xmnta.msky130_fd_pr__nfet_01v8 xcm1.xmntb.msky130_fd_pr__nfet_01v8
+ xcm1.xmpd.msky130_fd_pr__pfet_01v8_lvt xcm1.xmpk.msky130_fd_pr__pfet_01v8_lvt
+ xcm1.xmpk2.msky130_fd_pr__pfet_01v8_lvt xcm2.xma1.msky130_fd_pr__nfet_01v8_lvt
+ xcm2.xma2.msky130_fd_pr__nfet_01v8_lvt xcm2.xmb1.msky130_fd_pr__nfet_01v8_lvt
+ xcm2.xmb2.msky130_fd_pr__nfet_01v8_lvt xcm2.xmnb.msky130_fd_pr__nfet_01v8
+ xcm2.xmnk.msky130_fd_pr__nfet_01v8 xcm2.xmnpdn.msky130_fd_pr__nfet_01v8
+ xcm2.xmnpdp.msky130_fd_pr__nfet_01v8 xcm2.xmnta.msky130_fd_pr__nfet_01v8
+ xcm2.xmntb.msky130_fd_pr__nfet_01v8 xcm2.xmpd.msky130_fd_pr__pfet_01v8_lvt
+ xcm2.xmpk.msky130_fd_pr__pfet_01v8_lvt xcm2.xmpk2.msky130_fd_pr__pfet_01v8_lvt )
foreach d $devs
  let ng = ng + {$ds}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_cmfb_pa = $&ngp"
let ng = 0
set devs = ( xtia.xm1.msky130_fd_pr__nfet_01v8_lvt xtia.xm2.msky130_fd_pr__nfet_01v8_lvt
+ xtia.xmb1.msky130_fd_pr__nfet_01v8 xtia.xmb2.msky130_fd_pr__nfet_01v8
+ xtia.xmb3.msky130_fd_pr__pfet_01v8 xtia.xmc1.msky130_fd_pr__pfet_01v8
+ xtia.xmc2.msky130_fd_pr__pfet_01v8 xtia.xmca1.msky130_fd_pr__nfet_01v8
+ xtia.xmca2.msky130_fd_pr__nfet_01v8 xtia.xmcb1.msky130_fd_pr__nfet_01v8
+ xtia.xmcb2.msky130_fd_pr__nfet_01v8 xtia.xmib.msky130_fd_pr__nfet_01v8
+ xtia.xmn1.msky130_fd_pr__nfet_01v8 xtia.xmn2.msky130_fd_pr__nfet_01v8
+ xtia.xmnc1.msky130_fd_pr__nfet_01v8 xtia.xmnc2.msky130_fd_pr__nfet_01v8
+ xtia.xmncb.msky130_fd_pr__nfet_01v8 xtia.xmncm.msky130_fd_pr__nfet_01v8
+ xtia.xmp1.msky130_fd_pr__pfet_01v8 xtia.xmp2.msky130_fd_pr__pfet_01v8
+ xtia.xmpb.msky130_fd_pr__pfet_01v8 xtia.xmpcb.msky130_fd_pr__pfet_01v8
+ xtia.xmpx.msky130_fd_pr__pfet_01v8 xtia.xmpy.msky130_fd_pr__pfet_01v8
+ xtia.xmt.msky130_fd_pr__nfet_01v8 xtia.xmta.msky130_fd_pr__nfet_01v8
+ xtia.xmtb.msky130_fd_pr__nfet_01v8 )
foreach d $devs
  let ng = ng + {$dp}.{$d}^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_ota_pa = $&ngp"
let ng = 0
foreach r xrf1 xrf2
  let ng = ng + inoise_total_r.xdut.xtia.{$r}.x0.rbody^2 + inoise_total_r.xdut.xtia.{$r}.x0.rhead^2
end
let nsum = nsum + ng
let ngp = sqrt(ng) * 1e12
echo "in_rf_pa = $&ngp"
let ngp = sqrt(max(inoise_total^2 - nsum, 0)) * 1e12
echo "in_rest_pa = $&ngp"
let ngp = nsum / inoise_total^2 * 100
echo "split_sum_pct = $&ngp"
setplot previous
let in10f = inoise_spectrum[50] * 1e15
echo "in_10k_fa = $&in10f"
noise v(outp, outn) ipd dec 50 10 100k
let in_w = inoise_total * 1e12
echo "in_10_100k_pa = $&in_w"
* the datasheet's curve: this run's input-referred density (A/rtHz), 10 Hz to 100 kHz, in noise_density.txt
* (frequency, density; tools/curves.py noise plots it); it prints nothing
setplot previous
wrdata noise_density.txt inoise_spectrum
noise v(xdut.tp, xdut.tn) ipd dec 50 1k 100k
let in_tia = inoise_total * 1e12
echo "in_tia_pa = $&in_tia"
.endc
.end
