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

* Next stage, 0.25 + 0.25 pF a side sampled by its own switches on P2 and P2E
xnsinv p2 p2_b vdd 0 inv
xnsaf outp nsfp p2 p2_b vdd 0 bootstrap_switch w=6 cb=250f
xnsas outp nssp p2 p2_b vdd 0 bootstrap_switch w=6 cb=250f
xnsbf outn nsfn p2 p2_b vdd 0 bootstrap_switch w=6 cb=250f
xnsbs outn nssn p2 p2_b vdd 0 bootstrap_switch w=6 cb=250f
xnscfp nsxp nsfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnscsp nsxp nssp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnscfn nsxn nsfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnscsn nsxn nssn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnsbp nsxp p2e vcmx 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xnsbn nsxn p2e vcmx 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* DHI and DLO into the next logic
cdhi dhi 0 10f
cdlo dlo 0 10f
