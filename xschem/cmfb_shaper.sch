v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {.param nl=6 nb=1}
E {}
T {cmfb_shaper: PMOS loads on VP/VN, CMFB holds (VP+VN)/2 at VCM, pull-down when CM is far above VCM, booster when it is far below} -300 -500 0 0 0.3 0.3 {}
T {CM up -> MA1/MB1 take more of the tails -> less current in MPD -> CMG rises -> loads give less current: negative CM loop, one high-impedance node (VP/VN)} -300 -400 0 0 0.15 0.15 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VP}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VN}
C {ipin.sym} -300 60 0 0 {name=p3 lab=VCM}
C {ipin.sym} -300 90 0 0 {name=p4 lab=IB}
C {iopin.sym} -300 120 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 150 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=2 W=5 nf=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IB}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IB}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MNB IB diode: 2.5 uA (its share of the shared 5 uA), 5 x 1/2 um, Vov about 0.15 V} -60 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNTA L=2 W=5 nf=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=TA}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=IB}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MNTA tail of pair A: 1:1 with MNB, 2.5 uA} 140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNTB L=2 W=5 nf=5 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=TB}
C {lab_pin.sym} 380 0 0 1 {name=l10 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {MNTB tail of pair B: 1:1 with MNB, 2.5 uA} 340 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MA1 L=4 W=2 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=DK}
C {lab_pin.sym} 580 0 0 1 {name=l14 sig_type=std_logic lab=VP}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=TA}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {MA1 senses VP: lvt for headroom at slow (tail at VCM-VGS), 1/4 um x 2: strong-ish inversion, wide linear range keeps the CM loop slow and the range +-50 %} 540 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MA2 L=4 W=2 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 780 0 0 1 {name=l18 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=TA}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {MA2 reference side of pair A, matches MA1} 740 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MB1 L=4 W=2 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=DK}
C {lab_pin.sym} 980 0 0 1 {name=l22 sig_type=std_logic lab=VN}
C {lab_pin.sym} 1020 30 0 0 {name=l23 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {MB1 senses VN, matches MA1} 940 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MB2 L=4 W=2 nf=2 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 1180 0 0 1 {name=l26 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=TB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {MB2 reference side of pair B, matches MA1} 1140 45 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPD L=4 W=4 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=CMG}
C {lab_pin.sym} -20 200 0 1 {name=l30 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 20 170 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {MPD diode: 2.5 uA at balance (0 to 5 uA over the CMFB range), one 4/4 um finger, Vov about 0.3 V} -60 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPLP L=4 W='4*nl' nf=nl model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l33 sig_type=std_logic lab=VP}
C {lab_pin.sym} 180 200 0 1 {name=l34 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 220 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {MPLP loads: nl fingers of 4/4 um, nl x 2.5 uA at balance; Vov about 0.3 V (noise, headroom 0.52 V at 1.62 V); lvt so that CMG and DK sit high enough for the NMOS sense pairs to stay saturated; L=4: lambda 0.044/V (0.09 at L=2) for integrator gain, while CMG.s pole stays above the CM loop.s crossover} 140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=MPLN L=4 W='4*nl' nf=nl model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l37 sig_type=std_logic lab=VN}
C {lab_pin.sym} 380 200 0 1 {name=l38 sig_type=std_logic lab=CMG}
C {lab_pin.sym} 420 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {MPLN matches MPLP} 340 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPK L=1 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l41 sig_type=std_logic lab=DK}
C {lab_pin.sym} 580 200 0 1 {name=l42 sig_type=std_logic lab=DK}
C {lab_pin.sym} 620 170 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {MPK diode: carries the sense side (2.5 uA at balance, 5 uA when the CM is far above VCM); 1/1 um: DK is in the booster's path, and while the booster works the sense side carries little, so DK's pole must come from a small gate area (4/4 um devices on DK left pm2 at 41.5 deg, loop_cm_shaper slow)} 540 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=MPK2 L=1 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l45 sig_type=std_logic lab=K}
C {lab_pin.sym} 780 200 0 1 {name=l46 sig_type=std_logic lab=DK}
C {lab_pin.sym} 820 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {MPK2 1:1 copy of the sense current into K} 740 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MNK L=2 W=9 nf=9 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l49 sig_type=std_logic lab=K}
C {lab_pin.sym} 980 200 0 1 {name=l50 sig_type=std_logic lab=IB}
C {lab_pin.sym} 1020 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {MNK sinks 4.5 uA (9/5 of MNB): K stays low until the sense side carries 90 % of both tails} 940 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNPDP L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1180 200 0 1 {name=l54 sig_type=std_logic lab=K}
C {lab_pin.sym} 1220 230 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {MNPDP pull-down: off (VGS about 0) in normal operation; pulls a node pair stuck near VDD back into the CMFB's range} 1140 245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNPDN L=1 W=0.42 nf=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=VN}
C {lab_pin.sym} -20 400 0 1 {name=l58 sig_type=std_logic lab=K}
C {lab_pin.sym} 20 430 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {MNPDN matches MNPDP} -60 445 0 0 0.15 0.15 {}
T {Booster (nb fingers a side, an instance parameter): the quads' CM current grows about 2.3x from code 0 to 63 and the pair alone steers 0 to 2x its balance, so at fast, code 63 int2's CM sat 69 mV low. MPK4 copies 2x the sense side into J against MNJ (3.5 uA): while the sense side carries more than about 1.9 uA (every corner's code 0, slow_hot code 63) J sits at VDD and the booster is off, so the CM where the trim range is set does not move; below it MPJ takes the difference and MPBP/MPBN add nb x that current to the loads} -300 520 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=MPK4 L=1 W=2 nf=2 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l61 sig_type=std_logic lab=J}
C {lab_pin.sym} 180 400 0 1 {name=l62 sig_type=std_logic lab=DK}
C {lab_pin.sym} 220 370 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {MPK4 2 fingers of MPK's 1/1 um: 2x the sense current into J} 140 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNJ L=2 W=7 nf=7 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l65 sig_type=std_logic lab=J}
C {lab_pin.sym} 380 400 0 1 {name=l66 sig_type=std_logic lab=IB}
C {lab_pin.sym} 420 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {MNJ sinks 3.5 uA (7/5 of MNB): the booster's threshold, sense side at about 1.9 uA of 5 (balance 2.5)} 340 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=MPJ L=1 W=1 nf=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l69 sig_type=std_logic lab=J}
C {lab_pin.sym} 580 400 0 1 {name=l70 sig_type=std_logic lab=J}
C {lab_pin.sym} 620 370 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 400 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {MPJ diode: MNJ's current less 2x the sense side, 0 in normal operation; 1/1 um so that J (a 1 um2 gate a booster finger) stays a pole above the CM loops' crossover (about 1 MHz with the booster on; 4/4 um fingers put it at about 0.2 MHz and CM loop 2 peaked)} 540 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPBP L=1 W='1*nb' nf=nb model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l73 sig_type=std_logic lab=VP}
C {lab_pin.sym} 780 400 0 1 {name=l74 sig_type=std_logic lab=J}
C {lab_pin.sym} 820 370 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {MPBP booster: nb fingers of MPJ's 1/1 um; int2 nb=8 (above the threshold its CM gain is about 3.7x the loads' alone, 2 x 8 against nl=6; nb=10 left pm2 at 53 deg, loop_cm_shaper slow, where Vc 0.2 V lies beyond code 63 and the booster works), int1 nb=1 (the least: a stronger int1 raises g2's current and int2's error)} 740 445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPBN L=1 W='1*nb' nf=nb model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 430 0 0 {name=l77 sig_type=std_logic lab=VN}
C {lab_pin.sym} 980 400 0 1 {name=l78 sig_type=std_logic lab=J}
C {lab_pin.sym} 1020 370 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {MPBN matches MPBP} 940 445 0 0 0.15 0.15 {}
