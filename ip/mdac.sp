* MDAC switched-capacitor array

.subckt mdac inp inn xp xn outp outn vcmx vrefp vrefn
+ p1 p1b p1e p2 p2b hold holdb
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss

* Capacitors
xcaps xp xn tfp tap tbp tfn tan tbn vss cap_array

* Input sampling, one bootstrapped switch a top plate
xsfp inp tfp p1 p1b vdd vss bootstrap_switch
xsap inp tap p1 p1b vdd vss bootstrap_switch
xsbp inp tbp p1 p1b vdd vss bootstrap_switch
xsfn inn tfn p1 p1b vdd vss bootstrap_switch
xsan inn tan p1 p1b vdd vss bootstrap_switch
xsbn inn tbn p1 p1b vdd vss bootstrap_switch

* Bottom plate, opened first by p1e
* W 20 keeps its pole with 1.1 pF far above 1 GHz; charge injection is signal-independent at VCMX
xmbp xp p1e vcmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmbn xn p1e vcmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Flip, Cf top plate to the output
xffp outp tfp p2 p2b vdd vss bootstrap_switch_small
xffn outn tfn p2 p2b vdd vss bootstrap_switch_small

* Hold, Cs halves to the output until the strobe
xhap outp tap hold holdb vdd vss bootstrap_switch_small
xhbp outp tbp hold holdb vdd vss bootstrap_switch_small
xhan outn tan hold holdb vdd vss bootstrap_switch_small
xhbn outn tbn hold holdb vdd vss bootstrap_switch_small

* Output reset across the pair while sampling
xrst outp outn p1 p1b vdd vss bootstrap_switch_small

* DAC switches
* VREFP through lvt PMOS with body at VREFP, VREFN through plain NMOS
* sel1 = DLO, sel2 = !DLO, sel3 = DHI, sel4 = !DHI, each gated by dac
xdap tap sel1b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdap2 tap sel2 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdbp tbp sel3b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdbp2 tbp sel4 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdan tan sel1 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdan2 tan sel2b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6
xdbn tbn sel3 vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdbn2 tbn sel4b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Wire loads
cwxp xp vss 5f
cwxn xn vss 5f
.ends mdac
