* 1.5-bit flash

.subckt flash outp outn vrefp vrefn strobe p1 dac dhi dlo sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss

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

* Tap decoupling
* About 1.5 pF on each tap, 18 ns with the 12 kohm that the ladder presents there
xdechi taphi vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xdeclo taplo vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* Strobe driver
* Sized for a 100 ps edge into both comparators. A slower edge upsets the kickback dummies
* and raises the thresholds by several mV.
xstrobebar strobe strobeb vdd vss inv wn=2.0 wp=4.0
xstrobebuf strobeb clk vdd vss inv wn=8.0 wp=16.0

* Comparators at +125 mV and -125 mV
xcmphi outp outn taphi taplo clk abovehi belowhi vdd vss comparator
xcmplo outp outn taplo taphi clk abovelo belowlo vdd vss comparator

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
cwqhi qhi vss 2f
cwqhib qhib vss 2f
cwqlo qlo vss 2f
cwqlob qlob vss 2f

.ends flash
