.include spice/atalaia.spice
.include build/netlist/shaper_core.spice
.include spice/atalaia_logic.spice
.param code=32 ipk=0 iac=0 von=1 tramp=10u v1ic=0 v2ic=0
Xdut VDD 0 INP INN OUTP OUTN IBIAS CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ SCLK SDI SCSN SDO RSTN TOUT atalaia
* The supply ramps from von x vdd to vdd in tramp (von = 1: steady; the start-up bench sets von = 0).
VDD VDD 0 pwl(0 {vdd*von} {tramp} {vdd})
Iib 0 IBIAS dc 5u
Rib IBIAS 0 1G
Cpd INN INP 10p
Ipd INN INP dc 0 ac {iac} sin(0 {ipk} 10k)
VT0 TRIM0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VT1 TRIM1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 TRIM2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 TRIM3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VT4 TRIM4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VT5 TRIM5 0 {vdd*(floor(code/32)-2*floor(code/64))}
CLP OUTP 0 2p
CLN OUTN 0 2p
CTO TOUT 0 10p
RTO TOUT 0 1Meg
CSDO SDO 0 1p
