* Bootstrapped NMOS switch

.subckt bootstrap_switch in out clk clkb vdd vss w=12 cb=500f

* Pass the signal
xmmain in gate out vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*w+0.58} ps={2*w+0.58}  $ w=12: Ron 79 ohm max, 9.3 % spread at ss

* Hold vdd across the boost capacitor
xcboost top bottom sky130_fd_pr__cap_mim_m3_1 w={sqrt(cb/2.06e-15)} l={sqrt(cb/2.06e-15)}  $ 12x gate and top parasitics, Vgs 1.54 V at ss

* Recharge while off
* The PMOS wells sit on top, the highest node in both phases.
xmcharge top gate vdd top sky130_fd_pr__pfet_01v8 w={max(1, w/10)} l=0.15 ad={max(1, w/10)*0.29} as={max(1, w/10)*0.29} pd={2*max(1, w/10)+0.58} ps={2*max(1, w/10)+0.58}  $ refills cb within 10 ns
xmground bottom clkb vss vss sky130_fd_pr__nfet_01v8 w={max(1, w/10)} l=0.15 ad={max(1, w/10)*0.29} as={max(1, w/10)*0.29} pd={2*max(1, w/10)+0.58} ps={2*max(1, w/10)+0.58}

* Discharge the gate
* The cascode held at vdd keeps the gate swing of vdd plus input off the
* clocked device.
xmcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w={max(1, w/10)} l=0.15 ad={max(1, w/10)*0.29} as={max(1, w/10)*0.29} pd={2*max(1, w/10)+0.58} ps={2*max(1, w/10)+0.58}  $ gate off in about 0.2 ns
xmdischarge middle clkb vss vss sky130_fd_pr__nfet_01v8 w={max(1, w/10)} l=0.15 ad={max(1, w/10)*0.29} as={max(1, w/10)*0.29} pd={2*max(1, w/10)+0.58} ps={2*max(1, w/10)+0.58}

* Boost the gate while on
xmboost top control gate top sky130_fd_pr__pfet_01v8 w={max(1, w/5)} l=0.15 ad={max(1, w/5)*0.29} as={max(1, w/5)*0.29} pd={2*max(1, w/5)+0.58} ps={2*max(1, w/5)+0.58}  $ gate on in about 0.3 ns
xmfollow in gate bottom vss sky130_fd_pr__nfet_01v8 w={max(1, w/5)} l=0.15 ad={max(1, w/5)*0.29} as={max(1, w/5)*0.29} pd={2*max(1, w/5)+0.58} ps={2*max(1, w/5)+0.58}  $ bottom plate to the input before the main switch settles

* Steer the boost PMOS
* The kick device starts the boost while bottom is still at vss, then the
* gate-driven device holds control at the input so the boost PMOS sees vdd.
* Bottom floats for about 0.1 ns at turn-on and dips to -0.43 V at the fast
* corner before the follower catches it.
xmrelease control clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ only moves the control node
xmkick control clk bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtrack control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Estimate wire loads
cw_gate gate vss 2f
cw_top top vss 2f

.ends bootstrap_switch
