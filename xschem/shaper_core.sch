v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {shaper_core: 2nd-order gm-C Butterworth low-pass, fc = 2 beta Vc / (2 pi C), all quads on shared X, Y} -300 -500 0 0 0.3 0.3 {}
T {Butterworth (thesis 4.3): C1 = C2, gin = gfb = g2 = gm, gq = sqrt(2) gm; w0 = gm / C, Q = gm / gq} -300 -400 0 0 0.15 0.15 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=TP}
C {ipin.sym} -300 30 0 0 {name=p2 lab=TN}
C {iopin.sym} -300 60 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 90 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 120 0 0 {name=p5 lab=V1P}
C {iopin.sym} -300 150 0 0 {name=p6 lab=V1N}
C {iopin.sym} -300 180 0 0 {name=p7 lab=X}
C {iopin.sym} -300 210 0 0 {name=p8 lab=Y}
C {ipin.sym} -300 240 0 0 {name=p9 lab=VCM}
C {ipin.sym} -300 270 0 0 {name=p10 lab=IB}
C {iopin.sym} -300 300 0 0 {name=p11 lab=VDD}
C {iopin.sym} -300 330 0 0 {name=p12 lab=VSS}
C {gm_cell.sym} 0 0 0 0 {name=xgin nf=6}
C {lab_pin.sym} -80 10 0 1 {name=l1 sig_type=std_logic lab=TP}
C {lab_pin.sym} 80 30 0 0 {name=l2 sig_type=std_logic lab=TN}
C {lab_pin.sym} -80 50 0 1 {name=l3 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 80 70 0 0 {name=l4 sig_type=std_logic lab=V1N}
C {lab_pin.sym} -80 90 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 80 110 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} -80 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {gin: TP/TN -> V1P/V1N, positive; nf=5 sets gm (about 36 uS at Vc 0.2 V)} -60 70 0 0 0.15 0.15 {}
C {gm_cell.sym} 200 0 0 0 {name=xgfb nf=6}
C {lab_pin.sym} 120 10 0 1 {name=l8 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 280 30 0 0 {name=l9 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 120 50 0 1 {name=l10 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 280 70 0 0 {name=l11 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 120 90 0 1 {name=l12 sig_type=std_logic lab=X}
C {lab_pin.sym} 280 110 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 120 130 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {gfb: OUTP/OUTN -> V1, outputs swapped (negative); nf = gin's: DC gain gin/gfb = 1} 140 70 0 0 0.15 0.15 {}
C {gm_cell.sym} 400 0 0 0 {name=xgq nf=8}
C {lab_pin.sym} 320 10 0 1 {name=l15 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 480 30 0 0 {name=l16 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 320 50 0 1 {name=l17 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 480 70 0 0 {name=l18 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 320 90 0 1 {name=l19 sig_type=std_logic lab=X}
C {lab_pin.sym} 480 110 0 0 {name=l20 sig_type=std_logic lab=Y}
C {lab_pin.sym} 320 130 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {gq: V1 -> V1, negative (damping); nf 7/5 = 1.40, close to sqrt(2) for Q = 0.707} 340 70 0 0 0.15 0.15 {}
C {gm_cell.sym} 600 0 0 0 {name=xg2 nf=6}
C {lab_pin.sym} 520 10 0 1 {name=l22 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 680 30 0 0 {name=l23 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 520 50 0 1 {name=l24 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 680 70 0 0 {name=l25 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 520 90 0 1 {name=l26 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 110 0 0 {name=l27 sig_type=std_logic lab=Y}
C {lab_pin.sym} 520 130 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {g2: V1 -> OUTP/OUTN, positive; nf = gin's} 540 70 0 0 0.15 0.15 {}
C {cmfb_shaper.sym} 800 0 0 0 {name=xcm1 nl=21 nb=1}
C {lab_pin.sym} 720 10 0 1 {name=l29 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 880 30 0 0 {name=l30 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 720 50 0 1 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 880 70 0 0 {name=l32 sig_type=std_logic lab=IB}
C {lab_pin.sym} 720 90 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 110 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {cm1: int1 loads carry (gin+gfb+gq)/2 about 53 uA a side: nl=21 fingers of 2.5 uA; nb=1, the least booster (gq's diode-connected quad holds int1; a stronger int1 at code 63 raises g2's current and int2's error)} 740 70 0 0 0.15 0.15 {}
C {cmfb_shaper.sym} 1000 0 0 0 {name=xcm2 nl=6 nb=8}
C {lab_pin.sym} 920 10 0 1 {name=l35 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1080 30 0 0 {name=l36 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 920 50 0 1 {name=l37 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1080 70 0 0 {name=l38 sig_type=std_logic lab=IB}
C {lab_pin.sym} 920 90 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 110 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {cm2: int2 loads carry g2/2 about 16 uA a side: nl=6; nb=8 booster fingers for g2's current at high codes (fast, code 63: CM error -69 mV without); IB shared: one 5 uA splits over the two matched diodes} 940 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=10 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 1200 30 0 0 {name=l42 sig_type=std_logic lab=V1N}
T {C1 floating 18.2 pF (10 cells): counts twice: 36 + 20 pF grounded + device parasitics, about 60 pF a side grounded-equivalent per side} 1140 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1P model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l43 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 0 230 0 0 {name=l44 sig_type=std_logic lab=M1}
T {C1P 20.0 pF to M1 (grounded for the differential mode): the CM loop's dominant pole (CMG's pole sits near 3 MHz)} -60 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C1N model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l45 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 200 230 0 0 {name=l46 sig_type=std_logic lab=M1}
T {C1N matches C1P} 140 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l47 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 230 0 0 {name=l48 sig_type=std_logic lab=OUTN}
T {C2 floating 10.9 pF (6 cells): less floating, more grounded C than int1; C2 set about 10 % below C1 so Q = 0.707 with the finite integrator gain} 340 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C2P model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l49 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 600 230 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {C2P grounded 27.3 pF: with 2 pF next stage, C2 = C1 grounded-equivalent; the larger CM cap slows CM loop 2, whose open loop has the positive cross-integrator CM path (DR9)} 540 270 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C2N model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l51 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 800 230 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {C2N matches C2P} 740 270 0 0 0.15 0.15 {}
C {capa.sym} 1000 200 0 0 {name=Cw_X value=0.2p m=1}
C {lab_pin.sym} 1000 170 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 1000 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {estimated wire load: X runs under all four quads to the DAC follower} 940 270 0 0 0.15 0.15 {}
C {capa.sym} 1200 200 0 0 {name=Cw_Y value=0.2p m=1}
C {lab_pin.sym} 1200 170 0 0 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1200 230 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {estimated wire load: Y runs under all four quads to the DAC follower} 1140 270 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=Cw_V1P value=0.1p m=1}
C {lab_pin.sym} 0 370 0 0 {name=l57 sig_type=std_logic lab=V1P}
C {lab_pin.sym} 0 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {estimated wire load: V1P spans gin, gfb, gq, g2 and cm1} -60 470 0 0 0.15 0.15 {}
C {capa.sym} 200 400 0 0 {name=Cw_V1N value=0.1p m=1}
C {lab_pin.sym} 200 370 0 0 {name=l59 sig_type=std_logic lab=V1N}
C {lab_pin.sym} 200 430 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {estimated wire load: V1N spans gin, gfb, gq, g2 and cm1} 140 470 0 0 0.15 0.15 {}
C {capa.sym} 400 400 0 0 {name=Cw_OUTP value=0.1p m=1}
C {lab_pin.sym} 400 370 0 0 {name=l61 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 400 430 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {estimated wire load: OUTP spans g2, gfb gates and cm2} 340 470 0 0 0.15 0.15 {}
C {capa.sym} 600 400 0 0 {name=Cw_OUTN value=0.1p m=1}
C {lab_pin.sym} 600 370 0 0 {name=l63 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 600 430 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {estimated wire load: OUTN spans g2, gfb gates and cm2} 540 470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1400 200 0 0 {name=RZ1 L=24 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 170 0 0 {name=l90 sig_type=std_logic lab=M1}
C {lab_pin.sym} 1400 230 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {RZ1 about 5.5 kOhm from M1 (the joined bottom plates of C1P, C1N) to VSS. The differential currents of C1P and C1N cancel in it:
the differential mode sees them as grounded and RZ1 adds no differential noise. The common mode sees 2 C1P in series with RZ1,
a zero near 0.7 MHz that gives int1's CM loop its phase back where the trim DAC's followers, whose output impedance rises
there, close a second CM path through X and Y (loop_cm_shaper, channel around the drawn core, code 0: pm1 26.5 / 21.9 deg at
tt / fast without; with L = 24 um 61.0 / 55.2 deg; 30.8 um 58.6 / 55.2; 36 um 55.8 / 53.5). The same zero on int2 (3.5 kOhm
from C2P, C2N) raised pm2 by 20 deg but took 4 deg from pm1, the lesser: not drawn. 24 um of the 1.41 um finger}
1340 270 0 0 0.15 0.15 {}
