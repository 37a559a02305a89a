v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 300 0 0 {name=p1 lab=T5}
C {ipin.sym} -600 340 0 0 {name=p2 lab=YG}
C {iopin.sym} -600 380 0 0 {name=p3 lab=X}
C {iopin.sym} -600 420 0 0 {name=p4 lab=Y}
C {ipin.sym} -600 460 0 0 {name=p5 lab=VCM}
C {iopin.sym} -600 500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 540 0 0 {name=p7 lab=VSS}
T {xy_follower: flipped voltage followers holding X (gate at VCM) and Y (gate at the string's tap YG) for one channel's quads, with their constant-overdrive bias} 0 0 0 0 0.35 0.35 {}
T {Vc = VX - VY = VCM - V(YG): each follower's input device is the quads' device (nfet_01v8_lvt, L = 16, 2.15 um fingers, body at VSS), so threshold and body effect cancel in the quads.} 0 -200 0 0 0.22 0.22 {}
T {The followers' bias does not come from ISTR: PFX, PFY copy MO of the constant-overdrive cell (MO, MR, PO, PR), so Vov1 stays near 0.13 V at every corner. Mirrored from the 1/(beta R) reference, Vov1 went as 1/(beta R) too (93 mV at slow, 240 mV at fast) and the Y node ran out of room at slow_hot.} 0 -160 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MI5p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l2 sig_type=std_logic lab=T5}
C {lab_pin.sym} 20 330 0 0 {name=l3 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 20 300 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {T5 inverted: MSY2's gate switch} 40 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MI5n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 270 0 0 {name=l5 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 340 300 0 0 {name=l6 sig_type=std_logic lab=T5}
C {lab_pin.sym} 380 330 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 300 0 0 {name=MO L=16 W=2.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l9 sig_type=std_logic lab=DO}
C {lab_pin.sym} 700 300 0 0 {name=l10 sig_type=std_logic lab=GO}
C {lab_pin.sym} 740 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {quads' device, 1 finger (nfet_01v8_lvt, L = 16, 2.15 um): runs where VGS(lvt, I) = VGS(regular, I/4); about 0.7 uA at tt, its current goes as beta, its overdrive does not} 760 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MR L=16 W=8.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 270 0 0 {name=l13 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1060 300 0 0 {name=l14 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1100 330 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 300 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {regular-VT diode, 4 fingers of MO's size: a quarter of MO's current density; the VT difference (about 0.11 V) sets MO's overdrive (4 fingers: the flattest over the four corners, dac_block)} 1120 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 300 0 0 {name=PO L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 270 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 300 0 0 {name=l18 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1460 330 0 0 {name=l19 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1460 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS diode of the cell; 1 finger of 2 um, L=4} 1480 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 300 0 0 {name=PR L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 270 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 300 0 0 {name=l22 sig_type=std_logic lab=DO}
C {lab_pin.sym} 1820 330 0 0 {name=l23 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1820 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {1:1 into MR} 1840 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 300 0 0 {name=MK1 L=10 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2180 270 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2140 300 0 0 {name=l26 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2180 330 0 0 {name=l27 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2180 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {weak pull-up, gate at VCM (VSG = 0.32 VDD, near threshold): about 0.1 uA into SU} 2200 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 300 0 0 {name=MK2 L=16 W=2.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2540 270 0 0 {name=l29 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2500 300 0 0 {name=l30 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2540 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {copy of MO: sinks up to about 0.7 uA, holds SU low when the cell runs} 2560 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 300 0 0 {name=MK3 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 270 0 0 {name=l33 sig_type=std_logic lab=DO}
C {lab_pin.sym} 2860 300 0 0 {name=l34 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2900 330 0 0 {name=l35 sig_type=std_logic lab=GO}
C {lab_pin.sym} 2900 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {start-up injector DO -> GO, off once SU is low} 2920 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 300 0 0 {name=PFX L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3260 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 300 0 0 {name=l38 sig_type=std_logic lab=DO}
C {lab_pin.sym} 3260 330 0 0 {name=l39 sig_type=std_logic lab=DX}
C {lab_pin.sym} 3260 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {X follower bias, 4 fingers of PO: 4 I(MO), about 2.7 uA at tt. Its mismatch to PFY moves Vc more than the inputs do: A_VT 10.89 mV um (pfet_01v8_lvt), W L = 32 um2, sigma(VT) 1.9 mV, gm/I 7.9 /V, so 1.5 % in current and 1.3 mV in MIX's VGS (I/gm of MIX 83 mV). L = 16 units (0.32 mV) left the cell off at slow: DO then carries about 11 pF} 3280 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=PFY L=4 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 520 0 0 {name=l42 sig_type=std_logic lab=DO}
C {lab_pin.sym} 20 550 0 0 {name=l43 sig_type=std_logic lab=DYI}
C {lab_pin.sym} 20 520 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {Y follower bias, same as PFX; PFS adds the level shift's current} 40 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 520 0 0 {name=MIX L=16 W=15.05 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 490 0 0 {name=l45 sig_type=std_logic lab=DX}
C {lab_pin.sym} 340 520 0 0 {name=l46 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 380 550 0 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 520 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {X input: the quads' device (nfet_01v8_lvt, L = 16, 2.15 um fingers, body at VSS), 7 fingers at 4/7 of MO's density: its overdrive, which is the quads' X-pair Vov1 (gate at VCM), is held at about 0.13 V whatever the reference that sets Vc does} 400 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 520 0 0 {name=MSX L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 490 0 0 {name=l49 sig_type=std_logic lab=X}
C {lab_pin.sym} 700 520 0 0 {name=l50 sig_type=std_logic lab=DX}
C {lab_pin.sym} 740 550 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 520 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {X shunt, regular VT, W/L = 0.67 (W 1, L 1.5): its VGS sets MIX's VDS = DX - VX. At W/L 2 MIX had VDS 0.154 V at VDSAT 0.173 V at fast, code 63 (the X current is least there); now 0.200 / 0.169 V, and PFX keeps VSD 0.26 V (VDSAT 0.19 V) at slow, code 0, where DX is highest (W/L 0.5: PFX in triode, X loop gain below 0 dB at slow)} 760 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 520 0 0 {name=MIY L=16 W=15.05 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 490 0 0 {name=l53 sig_type=std_logic lab=DYI}
C {lab_pin.sym} 1060 520 0 0 {name=l54 sig_type=std_logic lab=YG}
C {lab_pin.sym} 1100 550 0 0 {name=l55 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1100 520 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {Y input: matched to MIX (same device, W, L, nf, current). Offset from the kit's mismatch model (sw_mm_vth0 of nfet_01v8_lvt, A_VT = 5.456 mV um): W L = 15.05 x 16 = 240.8 um2, sigma(VT) = 5.456 / sqrt(240.8) = 0.35 mV a device, 0.50 mV for MIY against MIX} 1120 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 520 0 0 {name=MSY L=0.5 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 490 0 0 {name=l57 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1420 520 0 0 {name=l58 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1460 550 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 520 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Y shunt, always on, W/L = 80: its gate DY sits a level shift (RLS) below DYI, so MIY's VDS is VGS(MSY) + I(KS) RLS - VY and the shunt can be wide. With 62 stand-in fingers and Vc at 0.45 V it sinks 0.27 mA at VDS 0.105 V at ff, 1.62 V, 85 C, code 63} 1480 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=MSY2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 490 0 0 {name=l61 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1780 520 0 0 {name=l62 sig_type=std_logic lab=GY2}
C {lab_pin.sym} 1820 550 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 520 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {Y shunt, codes 32-63 (gate switched to DY by T5), W/L = 40: half of MSY, so DY falls only about 25 mV at the switch and VY's error steps 0.3 mV into code 32 (5.4 mV with W/L 20 and 60 and no level shift at ff, 1.98 V, 85 C, high R and C, where MIY left saturation)} 1840 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 520 0 0 {name=SWY L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2180 490 0 0 {name=l65 sig_type=std_logic lab=GY2}
C {lab_pin.sym} 2140 520 0 0 {name=l66 sig_type=std_logic lab=T5}
C {lab_pin.sym} 2180 550 0 0 {name=l67 sig_type=std_logic lab=DY}
C {lab_pin.sym} 2180 520 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {gate switch DY -> MSY2, on for T5 high (VGS about 1 V); carries no DC current, only MSY2's gate charge} 2200 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 520 0 0 {name=PDY L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 490 0 0 {name=l69 sig_type=std_logic lab=GY2}
C {lab_pin.sym} 2500 520 0 0 {name=l70 sig_type=std_logic lab=TB5}
C {lab_pin.sym} 2540 550 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 520 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {holds MSY2 off for T5 low} 2560 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 520 0 0 {name=CCX model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 490 0 0 {name=l73 sig_type=std_logic lab=DX}
C {lab_pin.sym} 2880 550 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {~7 pF MIM: dominant pole at DX; loop_fvf with the real shaper_core as load} 2920 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3240 520 0 0 {name=CCY model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 3240 490 0 0 {name=l75 sig_type=std_logic lab=DYR}
C {lab_pin.sym} 3240 550 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {~20 pF MIM: dominant pole at DYI; code 0 (least Y current) sets it} 3280 560 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 740 0 0 {name=RCY L=50 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 710 0 0 {name=l77 sig_type=std_logic lab=DYI}
C {lab_pin.sym} 0 770 0 0 {name=l78 sig_type=std_logic lab=DYR}
C {lab_pin.sym} -20 740 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {about 11.9 kOhm (res_high_po_1p41, L = 50) in series with CCY: a zero near 1 MHz and, above it, a resistive DYI, so the Y follower's output conductance gains gm(MSY) gm(MIY) RCY there. Without it the Y loop crossed 0 dB on a resonance near 0.9 MHz of X, V1's common mode and its CMFB (loop_fvf tt: pm_y0 28 deg); bigger CCY only moved the crossing below it (140 x 140 um)} 40 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 740 0 0 {name=PFS L=8 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 710 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 740 0 0 {name=l81 sig_type=std_logic lab=DO}
C {lab_pin.sym} 380 770 0 0 {name=l82 sig_type=std_logic lab=DYI}
C {lab_pin.sym} 380 740 0 0 {name=l83 sig_type=std_logic lab=VDD}
T {the level shift's current into DYI: one PO unit (W/L 0.5) at L = 8 for 4x PO's gate area, so KS and PFS cancel and MIY keeps MIX's current. Their mismatch adds 0.33 (PFS) and 0.18 mV (KS) in VY at one sigma} 400 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 740 0 0 {name=RLS L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 710 0 0 {name=l84 sig_type=std_logic lab=DYI}
C {lab_pin.sym} 720 770 0 0 {name=l85 sig_type=std_logic lab=DY}
C {lab_pin.sym} 700 740 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {level shift DYI -> DY, about 400 kOhm (res_high_po_0p35, L = 400) at I(KS): 0.26 V at tt, 0.18-0.38 V over the corners and crossings. It holds MIY at least 0.13 V above VDSAT at every code (fast and ff, 1.98 V, 85 C, high R and C, code 0 are the least) while PFY keeps 0.19 V at ff, 1.62 V, 85 C, code 63} 760 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 740 0 0 {name=CB model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 710 0 0 {name=l87 sig_type=std_logic lab=DYI}
C {lab_pin.sym} 1080 770 0 0 {name=l88 sig_type=std_logic lab=DY}
T {~2 pF MIM across RLS: above 0.2 MHz DY follows DYI, so RLS and the shunts' gate capacitance add no pole inside the Y loop} 1120 780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 740 0 0 {name=KS L=16 W=2.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 710 0 0 {name=l89 sig_type=std_logic lab=DY}
C {lab_pin.sym} 1420 740 0 0 {name=l90 sig_type=std_logic lab=GO}
C {lab_pin.sym} 1460 770 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1460 740 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {copy of MO: the level shift's current, about 0.66 uA at tt} 1480 780 0 0 0.18 0.18 {}
