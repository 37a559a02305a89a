* Bench-side stand-in, not the product: test_ctrl_cosim alone replaced by its reset outputs (0 V), for
* normal-mode decks that need several analyses (Icarus's libvvp runs once per ngspice process).
.subckt test_ctrl_cosim aclk arstn asclk asdi ascsn asdo adp adn aden aben as1 as2 as3 as4 as5 as6 as7
Vsdo asdo 0 0
Vdp  adp  0 0
Vdn  adn  0 0
Vden aden 0 0
Vben aben 0 0
Vs1  as1  0 0
Vs2  as2  0 0
Vs3  as3  0 0
Vs4  as4  0 0
Vs5  as5  0 0
Vs6  as6  0 0
Vs7  as7  0 0
.ends test_ctrl_cosim
