* Icarus's libvvp runs once per ngspice process: only the first analysis of a deck sees the controller
* (later ones warn and hold its outputs at 0), so a deck that uses this file runs one transient. Decks that
* need several analyses in normal mode use the bench stand-in benches/inc/logic_in_reset.inc instead.

* Port order of test_ctrl (module declaration): clk rstn sclk sdi scsn | sdo dp dn den ben sel[6:0];
* vectors are given MSB first, so sel[6] (Y node) comes first and sel[0] (OUTP) last.
.subckt test_ctrl_cosim aclk arstn asclk asdi ascsn asdo adp adn aden aben as1 as2 as3 as4 as5 as6 as7
Ain [aclk arstn asclk asdi ascsn] [dclk drstn dsclk dsdi dscsn] lvin
.model lvin adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
Actl [dclk drstn dsclk dsdi dscsn] [dsdo ddp ddn dden dben ds7 ds6 ds5 ds4 ds3 ds2 ds1] ctl
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_ctrl.vvp"]
Aout [dsdo ddp ddn dden dben ds1 ds2 ds3 ds4 ds5 ds6 ds7] [asdo adp adn aden aben as1 as2 as3 as4 as5 as6 as7] lvout
.model lvout dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n)
.ends test_ctrl_cosim
