* 1.5-bit flash

.subckt flash outp outn vrefp vrefn strobe p1 p1b p1e p1eb hold holdb dac dhi dlo sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss

* Reference ladder
* Eight equal segments of about 6.4 kohm, 9.7 uA from the references at typical
xseg1 vrefp tap1 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg2 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg3 tap2 taphi vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg4 taphi tapmid vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg5 tapmid taplo vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg6 taplo tap6 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg7 tap6 tap7 vss sky130_fd_pr__res_high_po_0p35 l=5.5
xseg8 tap7 vrefn vss sky130_fd_pr__res_high_po_0p35 l=5.5

* Tap decoupling, 0.4 pF
* The plates take a charge from the taps at the start of each p1. With 0.4 pF the tap difference
* at p1e is within 0.04 mV of the unloaded ladder at slow, where 1.5 pF recovered too slowly and
* left the thresholds 1.2 mV low.
xdechi taphi vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xdeclo taplo vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Threshold capacitors, 250 fF
* The top plate faces the comparator gate. Against the 10/1 gate the comparator sees 0.83 of the
* input at typical. Each output carries two of them in series with their gates, about 200 fF of
* differential load in the hold, where the threshold-pair flash put 270 fF on it.
xcaphip gatehip platehip sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcaphin gatehin platehin sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcaplop gatelop platelop sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcaplon gatelon platelon sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* Hold the plates, 33 fF
* A plate left with only switch junctions follows the comparator's common-mode kick once the
* hold ends, and the junctions turn part of that swing into an error that follows the output
* common mode.
xholdcaphip platehip vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xholdcaphin platehin vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xholdcaplop platelop vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xholdcaplon platelon vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Store the taps in p1
* The upper comparator takes taphi on its positive side and the lower one takes taplo, so
* they see Vout - 125 mV and Vout + 125 mV. lvt transmission gates, because at ss, 1.62 V,
* -40 C a single device of either type barely conducts near 0.8 V. 2/0.5 with 4/0.35 is about
* 6 kohm there.
xtaphipn platehip p1 taphi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaphipp platehip p1b taphi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaphinn platehin p1 taplo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaphinp platehin p1b taplo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaplopn platelop p1 taplo vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaplopp platelop p1b taplo vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtaplonn platelon p1 taphi vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtaplonp platelon p1b taphi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reset the gates to VREFP
* The gates float once the hold ends and follow the tail down by about 0.2 V when the
* comparator fires. Reset to 0.8 V, the lvt pair then had too little overdrive at ss, -40 C
* to regenerate in time (1.8 ns for 1 mV), and VREFP brings that to 0.85 ns. p1e opens these
* before p1 opens the tap side, so their charge injection is common mode.
xrsthipn gatehip p1e vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsthipp gatehip p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsthinn gatehin p1e vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrsthinp gatehin p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstlopn gatelop p1e vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstlopp gatelop p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrstlonn gatelon p1e vrefp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstlonp gatelon p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Connect the held output in the hold
* Bootstrapped, so the charge each switch leaves on its plate barely depends on the output.
* The two on each output draw about 23 fC of common-mode charge from it as they turn on.
xholdhip outp platehip hold holdb vdd vss bootstrap_w1
xholdhin outn platehin hold holdb vdd vss bootstrap_w1
xholdlop outp platelop hold holdb vdd vss bootstrap_w1
xholdlon outn platelon hold holdb vdd vss bootstrap_w1

* Strobe driver
* The comparators fire only once holdb has risen, so the plates already float and neither
* comparator kicks the held output or the other comparator. The clock rises 0.22 ns after
* the strobe at typical and 0.29 ns at slow, with a 64 ps edge at typical.
xclkgate strobe holdb clkb vdd vss nand2 wn=2.0 wp=2.0
xclkbuf clkb clk vdd vss inv wn=4.0 wp=8.0

* Comparators at +125 mV and -125 mV
xcmphi gatehip gatehin clk abovehi belowhi vdd vss comparator
xcmplo gatelop gatelon clk abovelo belowlo vdd vss comparator

* Upper latch, cleared in p1
* It also clears on the comparator's own below output, so it follows the final decision.
xclrhi p1 belowhi clrhib vdd vss nor2
xclrhiinv clrhib clrhi vdd vss inv
xqhi clrhi qhib qhi vdd vss nor2
xqhib abovehi qhi qhib vdd vss nor2

* Lower latch, set in p1
xsetlo p1 abovelo setlob vdd vss nor2
xsetloinv setlob setlo vdd vss inv
xqlo belowlo qlob qlo vdd vss nor2
xqlob setlo qlo qlob vdd vss nor2

* Decision outputs
xdhi qhib dhi vdd vss inv wn=1.0 wp=2.0
xdlo qlob dlo vdd vss inv wn=1.0 wp=2.0

* Reference selects
xnand1 dac qlo sel1n vdd vss nand2
xnand2 dac qlob sel2n vdd vss nand2
xnand3 dac qhi sel3n vdd vss nand2
xnand4 dac qhib sel4n vdd vss nand2
* Select drivers, 1/2, about 100 ps into 30 fF of switch gates
xsel1 sel1n sel1 vdd vss inv wn=1.0 wp=2.0
xsel2 sel2n sel2 vdd vss inv wn=1.0 wp=2.0
xsel3 sel3n sel3 vdd vss inv wn=1.0 wp=2.0
xsel4 sel4n sel4 vdd vss inv wn=1.0 wp=2.0
xsel1pre sel1n sel1p vdd vss inv
xsel2pre sel2n sel2p vdd vss inv
xsel3pre sel3n sel3p vdd vss inv
xsel4pre sel4n sel4p vdd vss inv
xsel1b sel1p sel1b vdd vss inv wn=1.0 wp=2.0
xsel2b sel2p sel2b vdd vss inv wn=1.0 wp=2.0
xsel3b sel3p sel3b vdd vss inv wn=1.0 wp=2.0
xsel4b sel4p sel4b vdd vss inv wn=1.0 wp=2.0

* Wire loads
cwclk clk vss 10f
cwtaphi taphi vss 5f
cwtaplo taplo vss 5f
cwhold hold vss 5f
cwholdb holdb vss 5f
cwgatehip gatehip vss 2f
cwgatehin gatehin vss 2f
cwgatelop gatelop vss 2f
cwgatelon gatelon vss 2f
cwplatehip platehip vss 5f
cwplatehin platehin vss 5f
cwplatelop platelop vss 5f
cwplatelon platelon vss 5f
cwqhi qhi vss 2f
cwqhib qhib vss 2f
cwqlo qlo vss 2f
cwqlob qlob vss 2f

.ends flash
