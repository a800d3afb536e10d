* Full-stage test fixture

* References through their source impedances
vrefp_src vrefp_s 0 1.05
rrefp vrefp_s vrefp 10
vrefn_src vrefn_s 0 0.55
rrefn vrefn_s vrefn 10
vcm_src vcm_s 0 0.8
rvcm vcm_s vcm 10
vcmx_src vcmx_s 0 0.35
rvcmx vcmx_s vcmx 10
iibias vdd ibias 20u

rclk clk_s clk 50

* Trim pins, static through 1 kohm
.param trim0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim2 = {floor(trim_code / 4)}
vtrim0 trim0_s 0 {trim0 * vdd}
vtrim1 trim1_s 0 {trim1 * vdd}
vtrim2 trim2_s 0 {trim2 * vdd}
rtrim0 trim0_s trim0 1k
rtrim1 trim1_s trim1 1k
rtrim2 trim2_s trim2 1k

* Input, 25 ohm a side
rsp src_p inp 25
rsn src_n inn 25

* Device under test
xdut vdd 0 inp inn outp outn vrefp vrefn vcm vcmx ibias clk trim0 trim1 trim2
+ dhi dlo p1 p2 p2e stage

* Next stage, 0.25 + 0.25 pF a side sampled on P2 and P2E
* The top-plate switches are the main devices of the next stage's bootstrapped switches (w=6),
* with behavioural gates and boost charge fitted to that switch at ss, 1.62 V, -40 C. At the slow
* corner this load gave the same ramp figures as the four bootstrapped switches and their clock
* inverter, with 4 of their 38 transistors. At fast, on one 6-conversion record, the residue and hold
* moved by at most 0.009 mV and the common mode by at most 0.16 mV. Typical was not compared.

* Load P2 as the switches' clock inputs
cnsclkload p2 0 5.4f

* Delay P2 to the gate edges
* The gates reach half swing 0.22 ns after P2 rises and 0.26 ns after it falls.
.param nsdelay = 0.29n
ensclk nsclk_s 0 p2 0 1
rnsclk nsclk_s nsclk 1k
cnsclk nsclk 0 {nsdelay / 1k}
.func gate_step(x) = {min(1, max(0, (x - 0.29 * vdd) / (0.36 * vdd))) ** 2 * (3 - 2 * min(1, max(0, (x - 0.29 * vdd) / (0.36 * vdd))))}
.func gate_slope(x) = {6 * min(1, max(0, (x - 0.29 * vdd) / (0.36 * vdd))) * (1 - min(1, max(0, (x - 0.29 * vdd) / (0.36 * vdd)))) / (0.36 * vdd)}

* Drive the gates to the input plus the boost
* Charge sharing with the gate and top parasitics leaves 0.950 of vdd less 0.032 of the input
* across the boost capacitor. The 2.7 kohm and 4 fF stand for the boost network behind the gate.
bnsgp nsgp_s 0 v = (0.9678 * v(outp) + 0.9501 * vdd) * gate_step(v(nsclk))
rnsgp nsgp_s nsgp 2.7k
cnsgp nsgp 0 4f
bnsgn nsgn_s 0 v = (0.9678 * v(outn) + 0.9501 * vdd) * gate_step(v(nsclk))
rnsgn nsgn_s nsgn 2.7k
cnsgn nsgn 0 4f

* Draw the boost charge from the inputs
* A side takes 32 fC + 24.8 fF x input as its gates rise, loads the input with 24.8 fF behind the
* follower while on, and takes 6.5 fC + 18.0 fF x input more as its gates fall. The last term
* is a current, as that charge leaves to ground, with the clock's slope from its RC.
bnsyp nsyp 0 v = v(outp) - gate_step(v(nsclk)) * (v(outp) + 1.29)
rnszp outp nszp 800
cnsyp nszp nsyp 24.8f
bnsfp outp 0 i = (38.5f + 42.8f * v(outp)) * max(0, -gate_slope(v(nsclk)) * (v(nsclk_s) - v(nsclk)) / nsdelay)
bnsyn nsyn 0 v = v(outn) - gate_step(v(nsclk)) * (v(outn) + 1.29)
rnszn outn nszn 800
cnsyn nszn nsyn 24.8f
bnsfn outn 0 i = (38.5f + 42.8f * v(outn)) * max(0, -gate_slope(v(nsclk)) * (v(nsclk_s) - v(nsclk)) / nsdelay)

* Sample onto the capacitors
xnsaf outp nsgp nsfp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsas outp nsgp nssp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsbf outn nsgn nsfn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsbs outn nsgn nssn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnscfp nsxp nsfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnscsp nsxp nssp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnscfn nsxn nsfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnscsn nsxn nssn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnsbp nsxp p2e vcmx 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnsbn nsxn p2e vcmx 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* DHI and DLO into the next logic
cdhi dhi 0 10f
cdlo dlo 0 10f
