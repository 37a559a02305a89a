* With rstpulse = 1 RSTN starts high and falls at 0.1 us, because Icarus sees no event in a level held low
* from time 0 and the controller's registers would stay unknown. Otherwise RSTN is low from time 0 (a pin
* above a ramping supply would feed it through the input buffer's junctions).
.param rstpulse=0
VRST rstn_s 0 pwl(0 {vdd*rstpulse} 0.1u {vdd*rstpulse} 0.105u 0)
RRST rstn_s RSTN 50
VCS scsn_s 0 {vdd}
RCS scsn_s SCSN 50
VSK sclk_s 0 0
RSK sclk_s SCLK 50
VSD sdi_s 0 0
RSD sdi_s SDI 50
