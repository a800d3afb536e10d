* Strong-arm comparator

.subckt comparator inp inn clk outp outn vdd vss

* Tail, 6/0.15, about 40 mV across it at slow as the pair starts to integrate
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Bleeder, 0.42/4, about 4 uA at typical
* It keeps current in the pair during reset, so the tail node starts near its evaluation level.
xbleed tail vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Input pair, lvt 10/1
* The gates float once the flash's hold ends and fall to about 0.8 V when the tail falls, where
* a plain nfet_01v8 barely conducts at ss, cold. Area sets VT sigma to 1.7 mV.
xinp dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Cross-coupled latch, NMOS 4/0.2 and PMOS 2/0.2
* L 0.2 keeps the latch share of the offset near 2 mV and the 1 mV decision under 0.8 ns at ss.
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset to the supply, minimum size
xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Output buffers
* Skewed low so that a latch still hanging near mid-rail does not raise either output
xbufp lp outp vdd vss inv wn=1.0 wp=0.5
xbufn ln outn vdd vss inv wn=1.0 wp=0.5

* Wire loads
cwlp lp vss 2f
cwln ln vss 2f
cwdp dp vss 2f
cwdn dn vss 2f
cwtail tail vss 2f

.ends comparator
