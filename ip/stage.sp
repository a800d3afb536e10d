* Benhold stage 1

.subckt stage vdd vss inp inn outp outn vrefp vrefn vcm vcmx ibias clk trim0 trim1 trim2
+ dhi dlo p1 p2 p2e

* Bias
xbias ibias ota_bias delay_bias vdd vss bias

* Phases
xphase clk trim0 trim1 trim2 delay_bias ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+ hold holdb strobe strobeb dac dacb p1 p2 p2e vdd vss phase_gen

* Capacitor array and its switches
xmdac inp inn xp xn outp outn vcmx vrefp vrefn ph1 ph1b ph1e ph2 ph2b hold holdb
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss mdac

* Amplifier
* The summing node on the OUTP side goes to the inverting input
xota xn xp outp outn vcm ota_bias ph1 ph1b ph2 ph2b vdd vss ota

* Flash and DAC selects
xflash outp outn vrefp vrefn strobe ph1 ph1b ph1e ph1eb hold holdb dac dhi dlo
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss flash

* Wire loads
* Phase lines run the length of the array
cwph1 ph1 vss 20f
cwph1e ph1e vss 10f
cwph2 ph2 vss 20f
cwhold hold vss 15f
cwstrobe strobe vss 10f
cwdac dac vss 10f
cwoutp outp vss 20f
cwoutn outn vss 20f
cwinp inp vss 15f
cwinn inn vss 15f
.ends stage
