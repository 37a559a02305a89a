.subckt atalaia VDD VSS INP INN OUTP OUTN IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ SCLK SDI SCSN SDO RSTN TOUT
Xbias IBIAS VCM IB_TIA IB_SH IB_TP ISTR VDD VSS bias
Xtia  INP INN TP TN VCM IB_TIA VDD VSS tia
Xsh   TP TN OUTP OUTN V1P V1N X Y VCM IB_SH VDD VSS shaper_core
* TRIM pins are static logic levels into the string's predecode gates (CMOS gate inputs only).
Xstr  TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 YG VCM ISTR VDD VSS trim_string
Xfol  TRIM5 YG X Y VCM VDD VSS xy_follower
Xlog  CLK RSTN SCLK SDI SCSN SDO DP DN DEN BEN S1 S2 S3 S4 S5 S6 S7 VDD VSS atalaia_logic
Xtp   DP DN DEN BEN S1 S2 S3 S4 S5 S6 S7 INP INN OUTP OUTN TP TN V1P V1N Y TOUT IB_TP VDD VSS test_path
* Estimated wire loads of the nets that run between blocks (not yet drawn): about 0.15 fF/um of metal 2
* with fringe over a few hundred um, rounded up. Inside a block its schematic carries its own (X, Y and
* the integrator nodes in shaper_core).
CwVCM  VCM    VSS 0.2p
CwTP   TP     VSS 0.1p
CwTN   TN     VSS 0.1p
CwX    X      VSS 0.1p
CwY    Y      VSS 0.1p
CwYG   YG     VSS 0.1p
CwIBT  IB_TIA VSS 0.1p
CwIBS  IB_SH  VSS 0.1p
CwIBP  IB_TP  VSS 0.1p
CwIST  ISTR   VSS 0.1p
CwOP   OUTP   VSS 0.05p
CwON   OUTN   VSS 0.05p
.ends atalaia

* Two-inverter buffer: minimum-length kit devices, W set for a 2-4 ns edge into a few gate loads.
.subckt atalaia_buf A Y VDD VSS
XP1 M A VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN1 M A VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XP2 Y M VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 Y M VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atalaia_buf
