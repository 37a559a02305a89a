* No bridge drives an analog node: every pin reaches test_ctrl_cosim, and every controller output reaches
* the test path, through two kit inverters.
.subckt atalaia_logic CLK RSTN SCLK SDI SCSN SDO DP DN DEN BEN S1 S2 S3 S4 S5 S6 S7 VDD VSS
XbC CLK  aclk  VDD VSS atalaia_buf
XbR RSTN arstn VDD VSS atalaia_buf
XbK SCLK asclk VDD VSS atalaia_buf
XbD SDI  asdi  VDD VSS atalaia_buf
XbS SCSN ascsn VDD VSS atalaia_buf
Xctl aclk arstn asclk asdi ascsn asdo adp adn aden aben as1 as2 as3 as4 as5 as6 as7 test_ctrl_cosim
XoO asdo SDO VDD VSS atalaia_buf
XoP adp  DP  VDD VSS atalaia_buf
XoN adn  DN  VDD VSS atalaia_buf
XoE aden DEN VDD VSS atalaia_buf
XoB aben BEN VDD VSS atalaia_buf
Xo1 as1 S1 VDD VSS atalaia_buf
Xo2 as2 S2 VDD VSS atalaia_buf
Xo3 as3 S3 VDD VSS atalaia_buf
Xo4 as4 S4 VDD VSS atalaia_buf
Xo5 as5 S5 VDD VSS atalaia_buf
Xo6 as6 S6 VDD VSS atalaia_buf
Xo7 as7 S7 VDD VSS atalaia_buf
.ends atalaia_logic
