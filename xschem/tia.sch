v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=TP}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=TN}
C {devices/ipin.sym} -600 160 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -600 200 0 0 {name=p6 lab=IB}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -600 280 0 0 {name=p8 lab=VSS}
T {tia: fully differential folded-cascode OTA, NMOS lvt input pair, own CMFB to VCM; Rf res_high_po, Cf MIM} -600 -400 0 0 0.35 0.35 {}
T {TP is the inverting output for INN: V(TP)-V(TN) = +210k x Ipd (Ipd pulled out of INN, pushed into INP)} -600 -360 0 0 0.3 0.3 {}
T {Current (tt): IB 5 uA into MIB (1.25 uA a finger); tail 32 fingers = 40 uA; PMOS sources 20 fingers = 24 uA a side, 4 uA a side in the cascodes; bias 5 + 2 x 1.25 uA; CMFB 2 x 1.25 + 1.25 uA: 60 uA from VDD} -600 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -200 0 0 {name=RF1
L=226.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RF1: L=226.3} 40 -220 0 0 0.2 0.2 {}
T {Rf = 107.1 k at tt: the OTA must source Ipd, which costs Ipd/gm1 (2.2 k x Ipd) at its input, so Zt = 2 (Rf - 1/gm1) = 210 k; with the shaper's gain (0.95) the channel gives 199.2 k, mid-way in the 199.0-199.4 k at tt that keeps ac (0.804x of tt at ss_cold_lowrc) and chain (1.203x at ff_hot_highrc) within 160-240 k at every corner and crossing; 0.69 um wide for matching} 40 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 -200 0 0 {name=RF2
L=226.3
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l4 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l5 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RF2: L=226.3} 440 -220 0 0 0.2 0.2 {}
T {Rf, the other side} 440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -200 0 0 {name=CF1 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l7 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l8 sig_type=std_logic lab=TP}
T {CF1: 34x34 um} 840 -220 0 0 0.2 0.2 {}
T {Cf ~ 2.4 pF: zero at 1/(2 pi Rf Cf) ~ 0.62 MHz near the loop crossover sets the phase margin (PM >= 55 deg up to 19 pF of load a side); closed-loop BW ~ 0.7 MHz} 840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -200 0 0 {name=CF2 model=cap_mim_m3_1 W=34 L=34 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l10 sig_type=std_logic lab=TN}
T {CF2: 34x34 um} 1240 -220 0 0 0.2 0.2 {}
T {Cf, the other side} 1240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1
L=0.5
W=128
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {M1: W=128 L=0.5 nf=8} 60 80 0 0 0.2 0.2 {}
T {input, 20 uA, weak inversion, gm/Id ~ 25: gm1 ~ 0.5 mS sets the loop GBW and the 1/gm1 term; 16 um fingers, big WL for flicker (en ~ 22 nV/rtHz at 10 kHz)} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M2
L=0.5
W=128
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 420 70 0 0 {name=l15 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 380 100 0 0 {name=l16 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 130 0 0 {name=l17 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {M2: W=128 L=0.5 nf=8} 460 80 0 0 0.2 0.2 {}
T {input, matched to M1 (fingers, no m)} 460 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MT
L=2
W=64
nf=32
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 70 0 0 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 780 100 0 0 {name=l20 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 820 130 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {MT: W=64 L=2 nf=32} 860 80 0 0 0.2 0.2 {}
T {tail 40 uA: 32 fingers of the IB diode's 1.25 uA; L=2 for output resistance (CMRR)} 860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MIB
L=2
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l23 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l24 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {MIB: W=8 L=2 nf=4} 1260 80 0 0 0.2 0.2 {}
T {IB diode, 5 uA from bias, 4 fingers of 1.25 uA: the unit of every NMOS mirror} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 430 0 0 {name=l27 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l28 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 370 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {MP1: W=80 L=1 nf=20} 60 380 0 0 0.2 0.2 {}
T {source 24 uA = Id1 + 4 uA cascode, 20 fingers against MPB's 4; VDS ~ 0.26 V, VDSsat ~ 0.1 V leaves room at 1.62 V; L=1 for flicker} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP2
L=1
W=80
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 430 0 0 {name=l31 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 380 400 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 370 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 400 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {MP2: W=80 L=1 nf=20} 460 380 0 0 0.2 0.2 {}
T {source, matched to MP1} 460 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MC1
L=0.5
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 730 0 0 {name=l35 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -20 700 0 0 {name=l36 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 670 0 0 {name=l37 sig_type=std_logic lab=FP}
C {devices/lab_pin.sym} 20 700 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {MC1: W=8 L=0.5 nf=2} 60 680 0 0 0.2 0.2 {}
T {PMOS cascode, 4 uA, near weak inversion; short L keeps the folding pole above 20 MHz} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MC2
L=0.5
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 730 0 0 {name=l39 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 380 700 0 0 {name=l40 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 420 670 0 0 {name=l41 sig_type=std_logic lab=FN}
C {devices/lab_pin.sym} 420 700 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {MC2: W=8 L=0.5 nf=2} 460 680 0 0 0.2 0.2 {}
T {PMOS cascode, matched to MC1} 460 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNC1
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 970 0 0 {name=l43 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l44 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l45 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {MNC1: W=4 L=0.5 nf=2} 60 980 0 0 0.2 0.2 {}
T {NMOS cascode, 4 uA; short L, small drain cap on TP} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNC2
L=0.5
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 970 0 0 {name=l47 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l48 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l49 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {MNC2: W=4 L=0.5 nf=2} 460 980 0 0 0.2 0.2 {}
T {NMOS cascode, matched to MNC1} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MN1
L=4
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l51 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l52 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {MN1: W=8 L=4 nf=4} 60 1280 0 0 0.2 0.2 {}
T {sink 4-5 uA = 4 fingers of MNCM; L=4: low gm, low noise; the CMFB acts here} 60 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1300 0 0 {name=MN2
L=4
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1270 0 0 {name=l55 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l56 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 420 1330 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {MN2: W=8 L=4 nf=4} 460 1280 0 0 0.2 0.2 {}
T {sink, matched to MN1} 460 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MB1
L=2
W=8
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 780 400 0 0 {name=l60 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 820 430 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 400 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {MB1: W=8 L=2 nf=4} 860 380 0 0 0.2 0.2 {}
T {5 uA, four units, MIB's own geometry: the cascodes carry MP1 - Id1, a sixth of MP1, so a 1 % error here is 6 % there; one 2 um finger left 60-75 mV of TIA output CM error in 2 of 10 mismatch samples} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPB
L=1
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l64 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {MPB: W=16 L=1 nf=4} 1260 380 0 0 0.2 0.2 {}
T {PMOS diode at 5 uA, four unit fingers of MP1/MP2 (ratio 20:4)} 1260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MB2
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 670 0 0 {name=l67 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 780 700 0 0 {name=l68 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 820 730 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 700 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {MB2: W=2 L=2 nf=1} 860 680 0 0 0.2 0.2 {}
T {1.25 uA for the PMOS cascode bias} 860 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MPCB
L=4
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l71 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l72 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l74 sig_type=std_logic lab=VDD}
T {MPCB: W=1 L=4 nf=1} 1260 680 0 0 0.2 0.2 {}
T {W/L = 1/4 at 1.25 uA: VDD - VBPC ~ 1.35 V puts MP1/MP2 at VDS ~ 0.26 V} 1260 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MB3
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l75 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l76 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 970 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l78 sig_type=std_logic lab=VDD}
T {MB3: W=4 L=1 nf=1} 860 980 0 0 0.2 0.2 {}
T {1.25 uA from VBP for the NMOS cascode bias} 860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNCB
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l79 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l80 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {MNCB: W=0.42 L=8 nf=1} 1260 980 0 0 0.2 0.2 {}
T {W/L = 0.42/8 at 1.25 uA: VBNC ~ 1.04 V puts MN1/MN2 at VDS ~ 0.3 V} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MCA1
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l83 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l84 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l85 sig_type=std_logic lab=CTA}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {MCA1: W=2 L=1 nf=1} 1660 80 0 0 0.2 0.2 {}
T {CM sense of TP, 0.6 uA; the pair's even term on +-75 mV is common mode only} 1660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MCA2
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l88 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l89 sig_type=std_logic lab=CTA}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {MCA2: W=2 L=1 nf=1} 2060 80 0 0 0.2 0.2 {}
T {VCM side of pair A, drain to VDD} 2060 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MCB1
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l91 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l92 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l93 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {MCB1: W=2 L=1 nf=1} 1660 380 0 0 0.2 0.2 {}
T {CM sense of TN} 1660 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MCB2
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l96 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l97 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {MCB2: W=2 L=1 nf=1} 2060 380 0 0 0.2 0.2 {}
T {VCM side of pair B} 2060 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MTA
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l99 sig_type=std_logic lab=CTA}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l100 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {MTA: W=2 L=2 nf=1} 1660 680 0 0 0.2 0.2 {}
T {pair A tail 1.25 uA} 1660 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MTB
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l103 sig_type=std_logic lab=CTB}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l104 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {MTB: W=2 L=2 nf=1} 2060 680 0 0 0.2 0.2 {}
T {pair B tail 1.25 uA} 2060 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MPX
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l107 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l108 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {MPX: W=2 L=1 nf=1} 1660 980 0 0 0.2 0.2 {}
T {diode: carries the sensed 1.25 uA (output CM up: more current, more sink)} 1660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=MPY
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1030 0 0 {name=l111 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l112 sig_type=std_logic lab=CMX}
C {devices/lab_pin.sym} 2020 970 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 1000 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {MPY: W=2 L=1 nf=1} 2060 980 0 0 0.2 0.2 {}
T {1:1 copy into MNCM} 2060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1300 0 0 {name=MNCM
L=4
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 1270 0 0 {name=l115 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l116 sig_type=std_logic lab=CMC}
C {devices/lab_pin.sym} 1620 1330 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1300 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {MNCM: W=2 L=4 nf=1} 1660 1280 0 0 0.2 0.2 {}
T {diode, one finger of MN1: sinks follow 2x the sensed current} 1660 1300 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1300 0 0 {name=Cw_TP
m=1
value=50f}
C {devices/lab_pin.sym} 2000 1270 0 0 {name=l119 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 2000 1330 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Cw_TP 50f: estimated wire load (to the shaper)} 2040 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1300 0 0 {name=Cw_TN
m=1
value=50f}
C {devices/lab_pin.sym} 2400 1270 0 0 {name=l121 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 2400 1330 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {Cw_TN 50f: estimated wire load (to the shaper)} 2440 1290 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1600 0 0 {name=Cw_INP
m=1
value=30f}
C {devices/lab_pin.sym} 2000 1570 0 0 {name=l123 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2000 1630 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {Cw_INP 30f: estimated wire load (pad side)} 2040 1590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1600 0 0 {name=Cw_INN
m=1
value=30f}
C {devices/lab_pin.sym} 2400 1570 0 0 {name=l125 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 2400 1630 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {Cw_INN 30f: estimated wire load (pad side)} 2440 1590 0 0 0.2 0.2 {}
