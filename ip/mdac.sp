* MDAC switched-capacitor array

.subckt mdac inp inn xp xn outp outn vcmx vrefp vrefn
+ p1 p1b p1e p2 p2b hold holdb
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss

* Capacitors
* Unit 0.25 pF, w = l = 11.03 um at 2 fF/um2; Cf two units, Cs two half units
* Each unit is its own instance so it draws its own mismatch; top plate (c0) on the summing node
xcfp1 xp tfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp2 xp tfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap xp tap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbp xp tbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1 xn tfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2 xn tfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcan xn tan sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbn xn tbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Input sampling, one bootstrapped switch a plate
* Switch width follows the plate, so every plate tracks with the same time constant
xsfp inp tfp p1 p1b vdd vss bootstrap_w12
xsap inp tap p1 p1b vdd vss bootstrap_w6
xsbp inp tbp p1 p1b vdd vss bootstrap_w6
xsfn inn tfn p1 p1b vdd vss bootstrap_w12
xsan inn tan p1 p1b vdd vss bootstrap_w6
xsbn inn tbn p1 p1b vdd vss bootstrap_w6

* Bottom plate, opened first by p1e
* W 20 gives 60 ohm at ss, a pole near 2.7 GHz with 1 pF
xmbp xp p1e vcmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmbn xn p1e vcmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6

* Flip, Cf top plate to the output
xffp outp tfp p2 p2b vdd vss bootstrap_w6
xffn outn tfn p2 p2b vdd vss bootstrap_w6

* Hold, Cs halves to the output until the strobe
xhap outp tap hold holdb vdd vss bootstrap_w6
xhbp outp tbp hold holdb vdd vss bootstrap_w6
xhan outn tan hold holdb vdd vss bootstrap_w6
xhbn outn tbn hold holdb vdd vss bootstrap_w6

* Output short while sampling
* The outputs are tied to each other, not to VCM, so the common-mode loop keeps control through p1
xrs outp outn p1 p1b vdd vss bootstrap_w2 $ small, as it carries only the OTA offset current and its boost capacitor charges from OUTP

* DAC switches
* VREFP through lvt PMOS with body at VREFP, 247 ohm at ss, 1.62 V, -40 C
* VREFN through plain NMOS, 252 ohm at the same corner
* sel1 = DLO, sel2 = !DLO, sel3 = DHI, sel4 = !DHI, each gated by dac
xdap tap sel1b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xdap2 tap sel2 vrefn vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6
xdbp tbp sel3b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xdbp2 tbp sel4 vrefn vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6
xdan tan sel1 vrefn vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6
xdan2 tan sel2b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6
xdbn tbn sel3 vrefn vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.6 ps=18.6
xdbn2 tbn sel4b vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.6 ps=80.6

.ends mdac
