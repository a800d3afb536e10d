* Bootstrapped NMOS switches, one subcircuit a size

* Input switch of the Cf plates
.subckt bootstrap_w12 in out clk clkb vdd vss

* Pass the signal
xmmain in gate out vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ Ron 79 ohm max, 9.3 % spread at ss

* Hold vdd across the boost capacitor
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58  $ 500 fF, about 12x the gate and top parasitics

* Recharge while off
* The PMOS wells sit on top, the highest node in both phases.
xmcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ refills cb within 10 ns
xmground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Discharge the gate
* The cascode held at vdd keeps the gate swing of vdd plus input off the
* clocked device.
xmcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ gate off in about 0.2 ns
xmdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Boost the gate while on
xmboost top control gate top sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ gate on in about 0.3 ns
xmfollow in gate bottom vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38  $ bottom plate to the input before the main switch settles

* Steer the boost PMOS
* The kick device starts the boost while bottom is still at vss, then the
* gate-driven device holds control at the input so the boost PMOS sees vdd.
* Bottom floats for about 0.1 ns at turn-on and dips to -0.43 V at the fast
* corner before the follower catches it.
xmrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ only moves the control node
xmkick control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bootstrap_w12

* Input switches of the Cs halves, flip and hold switches
.subckt bootstrap_w6 in out clk clkb vdd vss

* Pass the signal
xmmain in gate out vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ plate time constant equal to the 12 um switch's

* Hold vdd across the boost capacitor
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w=11.02 l=11.02  $ 250 fF, about 12x the gate and top parasitics

* Recharge while off
xmcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Discharge the gate
xmcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Boost the gate while on
xmboost top control gate top sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmfollow in gate bottom vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* Steer the boost PMOS
xmrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bootstrap_w6

* Output short
.subckt bootstrap_w2 in out clk clkb vdd vss

* Pass the signal
xmmain in gate out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries only the OTA offset current

* Hold vdd across the boost capacitor
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w=3.82 l=3.82  $ 30 fF, about 12x the gate and top parasitics

* Recharge while off
xmcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Discharge the gate
xmcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Boost the gate while on
xmboost top control gate top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfollow in gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer the boost PMOS
xmrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bootstrap_w2

* Hold switches of the flash's threshold plates
.subckt bootstrap_w1 in out clk clkb vdd vss

* Pass the signal
xmmain in gate out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ loads the held output with 2 fF

* Hold vdd across the boost capacitor
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w=6.97 l=6.97  $ 100 fF, about 12x the gate and top parasitics

* Recharge while off
xmcharge top gate vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Discharge the gate
xmcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Boost the gate while on
xmboost top control gate top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfollow in gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Steer the boost PMOS
xmrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkick control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimate wire loads
cw_gate gate vss 2f
cw_top top vss 2f

.ends bootstrap_w1
