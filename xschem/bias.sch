v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 300 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -600 340 0 0 {name=p2 lab=VCM}
C {opin.sym} -600 380 0 0 {name=p3 lab=IB_TIA}
C {opin.sym} -600 420 0 0 {name=p4 lab=IB_SH}
C {opin.sym} -600 460 0 0 {name=p5 lab=IB_TP}
C {opin.sym} -600 500 0 0 {name=p6 lab=ISTR}
C {iopin.sym} -600 540 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 580 0 0 {name=p8 lab=VSS}
T {bias: IBIAS mirrors (5 uA sourced to each block), VCM = 0.68 VDD divider, strong-inversion constant-gm reference of the quads' device (ISTR = I/2 to the string) with start-up} 0 0 0 0 0.35 0.35 {}
T {IBIAS mirror: IBIAS 5 uA -> MN0 (5 fingers) -> MN1 (1 finger) 1 uA -> MP0 diode (1 finger) -> MP1..3 (5 fingers) 5 uA each. Ref branch at 1 uA saves 4 uA of overhead.} 0 -160 0 0 0.22 0.22 {}
T {Constant-gm: MR1 (2 fingers) and MR2 (8 fingers, K = 4) with RS, all the quads' own device (nfet_01v8_lvt, L = 16, 2.15 um fingers, body at VSS): I = 2/(uCox W/L RS^2)(1 - 1/sqrt K)^2. In strong inversion (MR1 Vov 0.21 / 0.33 / 0.49 V at slow / tt / fast, bias_block) Vc = (I/2) Rstr goes as Rstr/(beta RS^2), so the quads' G = 2 beta Vc goes as Rstr/RS^2. RS is res_high_po (TC1 +0.51e-3/K), the string n+ diffusion (+1.42e-3/K): Rstr/RS^2 rises about 0.4e-3/K, which offsets the fall of beta_quads/beta_ref (this reference at Vov 0.5-0.9 V, the quads at 0.1-0.3 V); with a res_high_po string, fc at code 32 drifted +5.5 / -5.6 % at -40 / 85 C (drift, tt), now -1.4 / -0.9 %.} 0 -120 0 0 0.22 0.22 {}
T {Start-up: MS1 (VSG = 0.32 VDD from the divider) feeds ~0.2 uA into SU; with no current MS2 is off, SU rises, MS3 pulls NB (PMOS gates) into NA (NMOS diode) and the loop starts; running, MS2 (1 uA capable) holds SU near VSS and MS3 off.} 0 -80 0 0 0.22 0.22 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN0 L=4 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IBIAS diode, 5 uA in 5 fingers of 1/4: Vov ~0.18 V; L=4 for rout and matching} 40 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l5 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 340 300 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 380 330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 finger of MN0: 1 uA into the PMOS diode} 400 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=MP0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 330 0 0 {name=l9 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 740 270 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS diode 1 uA, 1 finger 2/4, lvt: VSG ~0.65 V; L=4 for rout} 760 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 300 0 0 {name=MP1 L=4 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 330 0 0 {name=l13 sig_type=std_logic lab=IB_TIA}
C {lab_pin.sym} 1060 300 0 0 {name=l14 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1100 270 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {5 fingers of MP0: 5 uA sourced into IB_TIA; L=4: rout, +-VDS error small} 1120 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 300 0 0 {name=MP2 L=4 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 330 0 0 {name=l17 sig_type=std_logic lab=IB_SH}
C {lab_pin.sym} 1420 300 0 0 {name=l18 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1460 270 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {5 fingers of MP0: 5 uA sourced into IB_SH; L=4: rout, +-VDS error small} 1480 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=MP3 L=4 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 330 0 0 {name=l21 sig_type=std_logic lab=IB_TP}
C {lab_pin.sym} 1780 300 0 0 {name=l22 sig_type=std_logic lab=NPB}
C {lab_pin.sym} 1820 270 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {5 fingers of MP0: 5 uA sourced into IB_TP; L=4: rout, +-VDS error small} 1840 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 300 0 0 {name=MR1 L=16 W=4.3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=l25 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2140 300 0 0 {name=l26 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {quads' device, 2 fingers: about 3.6 uA at tt (2.2 at slow, 5.8 at fast), Vov 0.33 V at tt (0.21 slow, 0.49 fast, bias_block): strong inversion, but near the quads' own overdrive so that mobility degradation tracks; 1 finger (Vov 0.41 / 0.66 / 0.99 V) spread fc per code 2.17x over the four corners, 2 fingers 2.11x (range, schematic; notes/failures.md)} 2200 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 300 0 0 {name=MR2 L=16 W=17.2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=l29 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2500 300 0 0 {name=l30 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2540 330 0 0 {name=l31 sig_type=std_logic lab=NR}
C {lab_pin.sym} 2540 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {K = 4 x MR1's fingers, same device and body: Vov2 = Vov1/2, RS carries the difference (K = 8 drifted 0.4 % more, drift, tt)} 2560 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 520 0 0 {name=RS L=180 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 490 0 0 {name=l33 sig_type=std_logic lab=NR}
C {lab_pin.sym} 0 550 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 520 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {RS about 41.7 kOhm (L = 180), res_high_po_1p41: sets I = 1/(2 beta RS^2) and MR1's Vov = 1/(beta RS); its TC against the n+ diffusion string's sets fc's drift (trim_dac)} 40 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 520 0 0 {name=MP4 L=16 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l36 sig_type=std_logic lab=NA}
C {lab_pin.sym} 340 520 0 0 {name=l37 sig_type=std_logic lab=NB}
C {lab_pin.sym} 380 490 0 0 {name=l38 sig_type=std_logic lab=S4}
C {lab_pin.sym} 380 520 0 0 {name=l39 sig_type=std_logic lab=VDD}
T {PMOS mirror 1:1 into MR1, 10 fingers of 2/16 um, source degenerated by R4; one row with MP5, MP6 and a dummy finger at each end: D ABCBA ABCBA ABCBA ABCBA ABCBA D (A MP4, B MP5, C MP6). pfet_01v8_lvt A_VT 10.89 mV um a device (kit mismatch model): 10.89 / sqrt(320) = 0.61 mV; gm/Id 6.0 /V, I R4 0.11 V at tt: 0.61 mV / (0.17 + 0.11 V) = 0.22 % a device, 0.31 % for MP4:MP5, which the reference turns into 0.54 % of ISTR (1.19 % of Vc per mV of MP4's offset, hand run at tt). 4 um fingers at L = 20 (area 960 um2 a device) started the reference in 256 us at slow.} 400 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MP5 L=16 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 550 0 0 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 520 0 0 {name=l41 sig_type=std_logic lab=NB}
C {lab_pin.sym} 740 490 0 0 {name=l42 sig_type=std_logic lab=S5}
C {lab_pin.sym} 740 520 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {PMOS diode of the reference, about 3.5 uA at tt in 10 fingers, degenerated by R5} 760 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 520 0 0 {name=MP6 L=16 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 550 0 0 {name=l44 sig_type=std_logic lab=ISTR}
C {lab_pin.sym} 1060 520 0 0 {name=l45 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 490 0 0 {name=l46 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1100 520 0 0 {name=l47 sig_type=std_logic lab=VDD}
T {ISTR out: 5 fingers of MP5, I/2 (about 1.74 uA at tt) sourced into trim_string's MD, degenerated by R6A + R6B (same drop as R4, R5): 10.89 / sqrt(160) = 0.86 mV, 0.31 % a device, 0.38 % for MP5:MP6} 1120 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 520 0 0 {name=MS1 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 550 0 0 {name=l48 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1420 520 0 0 {name=l49 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1460 490 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1460 520 0 0 {name=l51 sig_type=std_logic lab=VDD}
T {weak pull-up, gate at VCM (VSG = 0.32 VDD, near threshold): ~0.1-0.3 uA, lifts SU; starts the reference in ~1 us at slow} 1480 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 520 0 0 {name=MS2 L=16 W=2.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l52 sig_type=std_logic lab=SU}
C {lab_pin.sym} 1780 520 0 0 {name=l53 sig_type=std_logic lab=NA}
C {lab_pin.sym} 1820 550 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {copy of MR1: sinks up to MR1's current (about 1.8 uA at tt, its 1 finger against MR1's 2), holds SU low when running} 1840 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 520 0 0 {name=MS3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 490 0 0 {name=l56 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2140 520 0 0 {name=l57 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2180 550 0 0 {name=l58 sig_type=std_logic lab=NA}
C {lab_pin.sym} 2180 520 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {start-up injector NB->NA, off once SU is low} 2200 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 520 0 0 {name=RD0 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 490 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2520 550 0 0 {name=l61 sig_type=std_logic lab=D1}
C {lab_pin.sym} 2500 520 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {48 kOhm unit; 8 above VCM, 17 below: VCM = 17/25 VDD = 0.68 VDD, 1.5 uA at 1.8 V} 2560 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 740 0 0 {name=RD1 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 710 0 0 {name=l63 sig_type=std_logic lab=D1}
C {lab_pin.sym} 0 770 0 0 {name=l64 sig_type=std_logic lab=D2}
C {lab_pin.sym} -20 740 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 740 0 0 {name=RD2 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 710 0 0 {name=l66 sig_type=std_logic lab=D2}
C {lab_pin.sym} 360 770 0 0 {name=l67 sig_type=std_logic lab=D3}
C {lab_pin.sym} 340 740 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 740 0 0 {name=RD3 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 710 0 0 {name=l69 sig_type=std_logic lab=D3}
C {lab_pin.sym} 720 770 0 0 {name=l70 sig_type=std_logic lab=D4}
C {lab_pin.sym} 700 740 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 740 0 0 {name=RD4 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 710 0 0 {name=l72 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1080 770 0 0 {name=l73 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1060 740 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 740 0 0 {name=RD5 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 710 0 0 {name=l75 sig_type=std_logic lab=D5}
C {lab_pin.sym} 1440 770 0 0 {name=l76 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1420 740 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 740 0 0 {name=RD6 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 710 0 0 {name=l78 sig_type=std_logic lab=D6}
C {lab_pin.sym} 1800 770 0 0 {name=l79 sig_type=std_logic lab=D7}
C {lab_pin.sym} 1780 740 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 740 0 0 {name=RD7 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 710 0 0 {name=l81 sig_type=std_logic lab=D7}
C {lab_pin.sym} 2160 770 0 0 {name=l82 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2140 740 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 740 0 0 {name=RD8 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 710 0 0 {name=l84 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2520 770 0 0 {name=l85 sig_type=std_logic lab=D9}
C {lab_pin.sym} 2500 740 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 960 0 0 {name=RD9 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 930 0 0 {name=l87 sig_type=std_logic lab=D9}
C {lab_pin.sym} 0 990 0 0 {name=l88 sig_type=std_logic lab=D10}
C {lab_pin.sym} -20 960 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 960 0 0 {name=RD10 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 930 0 0 {name=l90 sig_type=std_logic lab=D10}
C {lab_pin.sym} 360 990 0 0 {name=l91 sig_type=std_logic lab=D11}
C {lab_pin.sym} 340 960 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 960 0 0 {name=RD11 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 930 0 0 {name=l93 sig_type=std_logic lab=D11}
C {lab_pin.sym} 720 990 0 0 {name=l94 sig_type=std_logic lab=D12}
C {lab_pin.sym} 700 960 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 960 0 0 {name=RD12 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 930 0 0 {name=l96 sig_type=std_logic lab=D12}
C {lab_pin.sym} 1080 990 0 0 {name=l97 sig_type=std_logic lab=D13}
C {lab_pin.sym} 1060 960 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 960 0 0 {name=RD13 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 930 0 0 {name=l99 sig_type=std_logic lab=D13}
C {lab_pin.sym} 1440 990 0 0 {name=l100 sig_type=std_logic lab=D14}
C {lab_pin.sym} 1420 960 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 960 0 0 {name=RD14 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 930 0 0 {name=l102 sig_type=std_logic lab=D14}
C {lab_pin.sym} 1800 990 0 0 {name=l103 sig_type=std_logic lab=D15}
C {lab_pin.sym} 1780 960 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 960 0 0 {name=RD15 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 930 0 0 {name=l105 sig_type=std_logic lab=D15}
C {lab_pin.sym} 2160 990 0 0 {name=l106 sig_type=std_logic lab=D16}
C {lab_pin.sym} 2140 960 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 960 0 0 {name=RD16 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 930 0 0 {name=l108 sig_type=std_logic lab=D16}
C {lab_pin.sym} 2520 990 0 0 {name=l109 sig_type=std_logic lab=D17}
C {lab_pin.sym} 2500 960 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1180 0 0 {name=RD17 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1150 0 0 {name=l111 sig_type=std_logic lab=D17}
C {lab_pin.sym} 0 1210 0 0 {name=l112 sig_type=std_logic lab=D18}
C {lab_pin.sym} -20 1180 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1180 0 0 {name=RD18 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1150 0 0 {name=l114 sig_type=std_logic lab=D18}
C {lab_pin.sym} 360 1210 0 0 {name=l115 sig_type=std_logic lab=D19}
C {lab_pin.sym} 340 1180 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1180 0 0 {name=RD19 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1150 0 0 {name=l117 sig_type=std_logic lab=D19}
C {lab_pin.sym} 720 1210 0 0 {name=l118 sig_type=std_logic lab=D20}
C {lab_pin.sym} 700 1180 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1180 0 0 {name=RD20 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1150 0 0 {name=l120 sig_type=std_logic lab=D20}
C {lab_pin.sym} 1080 1210 0 0 {name=l121 sig_type=std_logic lab=D21}
C {lab_pin.sym} 1060 1180 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1180 0 0 {name=RD21 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1150 0 0 {name=l123 sig_type=std_logic lab=D21}
C {lab_pin.sym} 1440 1210 0 0 {name=l124 sig_type=std_logic lab=D22}
C {lab_pin.sym} 1420 1180 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1180 0 0 {name=RD22 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1150 0 0 {name=l126 sig_type=std_logic lab=D22}
C {lab_pin.sym} 1800 1210 0 0 {name=l127 sig_type=std_logic lab=D23}
C {lab_pin.sym} 1780 1180 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2160 1180 0 0 {name=RD23 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2160 1150 0 0 {name=l129 sig_type=std_logic lab=D23}
C {lab_pin.sym} 2160 1210 0 0 {name=l130 sig_type=std_logic lab=D24}
C {lab_pin.sym} 2140 1180 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2520 1180 0 0 {name=RD24 L=42.6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2520 1150 0 0 {name=l132 sig_type=std_logic lab=D24}
C {lab_pin.sym} 2520 1210 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2500 1180 0 0 {name=l134 sig_type=std_logic lab=VSS}
T {48 kOhm unit; 8 above VCM, 17 below: VCM = 17/25 VDD = 0.68 VDD, 1.5 uA at 1.8 V} 2560 1220 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CV model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l135 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 0 1430 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {VCM decoupling ~1.9 pF MIM: 0.5 us with the 260 kOhm divider} 40 1440 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 1620 0 0 {name=R4 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 360 1590 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 360 1650 0 0 {name=l202 sig_type=std_logic lab=S4}
C {lab_pin.sym} 340 1620 0 0 {name=l203 sig_type=std_logic lab=VSS}
T {32.5 kOhm source degeneration, 0.11 V at tt: lowers the VT mismatch of MP4:MP5:MP6 by 1 + gm R (about 1.7); the four units R4, R5, R6A, R6B side by side (AB CC BA order around the MOS row's centre)} 400 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 1620 0 0 {name=R5 L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 1590 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 1650 0 0 {name=l205 sig_type=std_logic lab=S5}
C {lab_pin.sym} 700 1620 0 0 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1080 1620 0 0 {name=R6A L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 1590 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 1650 0 0 {name=l208 sig_type=std_logic lab=S6A}
C {lab_pin.sym} 1060 1620 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {MP6 carries I/2: two units in series} 1120 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 1620 0 0 {name=R6B L=140 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 1590 0 0 {name=l210 sig_type=std_logic lab=S6A}
C {lab_pin.sym} 1440 1650 0 0 {name=l211 sig_type=std_logic lab=S6}
C {lab_pin.sym} 1420 1620 0 0 {name=l212 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1620 0 0 {name=MPX1 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1590 0 0 {name=l213 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 1620 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1650 0 0 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 1620 0 0 {name=l216 sig_type=std_logic lab=VDD}
T {dummy finger at each end of the MP4/MP5/MP6 row, every terminal at VDD} 1840 1660 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 1620 0 0 {name=MPX2 L=16 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 1590 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 1620 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1650 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1620 0 0 {name=l220 sig_type=std_logic lab=VDD}
