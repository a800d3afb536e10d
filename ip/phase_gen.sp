* Phase generator

.subckt phase_gen clk trim0 trim1 trim2 ibias p1 p1b p1e p1eb p2 p2b p2e p2eb hold holdb
+ strobe strobeb dac dacb p1_out p2_out p2e_out vdd vss

* Buffer the clock
xclk1 clk clk_n vdd vss inv wn=0.5 wp=1
xclk2 clk_n clk_p vdd vss inv wn=1 wp=2

* Cross-couple the enables
* Each enable waits for the other phase's driven output to fall, so the
* non-overlap includes the output edges seen by the switches.
xen1 clk_n p2 enable1 vdd vss nor2 wn=0.5 wp=2
xen2 clk_p p1 enable2 vdd vss nor2 wn=0.5 wp=2

* Delay the enables for non-overlap
xno1a enable1 no1 vdd vss inv wn=0.42 wp=0.84
xno1b no1 early1 vdd vss inv wn=0.42 wp=0.84
xcno1a no1 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 45 fF, 1.3 ns non-overlap at typical, 0.9 ns at fast
xcno1b early1 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xno2a enable2 no2 vdd vss inv wn=0.42 wp=0.84
xno2b no2 early2 vdd vss inv wn=0.42 wp=0.84
xcno2a no2 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcno2b early2 vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* Stretch the early phases
* p1 and p2 are the OR of the early phase and its delayed copy, so they rise
* with p1e and p2e and fall one lead delay later.
xld1a early1 early1_n vdd vss inv wn=0.5 wp=1
xld1b early1_n lead1 vdd vss inv wn=0.42 wp=0.84
xld1c lead1 lead1_n vdd vss inv wn=0.42 wp=0.84
xcld1a lead1 vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6  $ 29 fF, 0.65 ns lead at typical, 0.42 ns at fast
xcld1b lead1_n vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xor1 early1_n lead1_n late1 vdd vss nand2 wn=1 wp=1
xld2a early2 early2_n vdd vss inv wn=0.5 wp=1
xld2b early2_n lead2 vdd vss inv wn=0.42 wp=0.84
xld2c lead2 lead2_n vdd vss inv wn=0.42 wp=0.84
xcld2a lead2 vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xcld2b lead2_n vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xor2 early2_n lead2_n late2 vdd vss nand2 wn=1 wp=1
xlate1n late1 late1_n vdd vss inv wn=0.5 wp=1
xlate2n late2 late2_n vdd vss inv wn=0.5 wp=1

* Drive p1 and p1b, 0.3 pF each
xp1a late1 p1_mid vdd vss inv wn=3 wp=6
xp1b p1_mid p1 vdd vss inv wn=12 wp=24  $ 170 ps edges into 0.3 pF
xp1ba late1_n p1b_mid vdd vss inv wn=3 wp=6
xp1bb p1b_mid p1b vdd vss inv wn=12 wp=24

* Drive p1e and p1eb, 0.1 pF each
xp1ea early1_n p1e_mid_n vdd vss inv wn=0.5 wp=1
xp1eb p1e_mid_n p1e_mid vdd vss inv wn=1 wp=2
xp1ec p1e_mid p1e vdd vss inv wn=4 wp=8  $ 170 ps edges into 0.1 pF
xp1eba early1_n p1eb_mid vdd vss inv wn=1 wp=2
xp1ebb p1eb_mid p1eb vdd vss inv wn=4 wp=8

* Drive p2, p2e and complements
xp2a late2 p2_mid vdd vss inv wn=1 wp=2
xp2b p2_mid p2 vdd vss inv wn=4 wp=8
xp2ba late2_n p2b_mid vdd vss inv wn=1 wp=2
xp2bb p2b_mid p2b vdd vss inv wn=4 wp=8
xp2ea early2_n p2e_mid_n vdd vss inv wn=0.5 wp=1
xp2eb p2e_mid_n p2e_mid vdd vss inv wn=1 wp=2
xp2ec p2e_mid p2e vdd vss inv wn=4 wp=8
xp2eba early2_n p2eb_mid vdd vss inv wn=1 wp=2
xp2ebb p2eb_mid p2eb vdd vss inv wn=4 wp=8

* Drive the next-stage copies, 0.2 pF each
xo1a late1 out1_mid vdd vss inv wn=2 wp=4
xo1b out1_mid p1_out vdd vss inv wn=7 wp=14
xo2a late2 out2_mid vdd vss inv wn=2 wp=4
xo2b out2_mid p2_out vdd vss inv wn=7 wp=14
xo2ea early2_n out2e_mid_n vdd vss inv wn=0.5 wp=1
xo2eb out2e_mid_n out2e_mid vdd vss inv wn=2 wp=4
xo2ec out2e_mid p2e_out vdd vss inv wn=7 wp=14

* Mirror the bias current
* lvt devices keep the diode at 0.92 V at the slow corner, leaving the bias
* block's NMOS output 0.7 V.
xmdiode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, VSG 0.75 V, L 1 for matching
xmsource1 tail1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about half the diode current, shared by the reference and the hold ramp
xmsource2 tail2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1 into the decision ramp
xmsource3 compare_tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA comparator tail
xmsource4 gain ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA gain stage load

* Time the reference from the clock
* The reference capacitor is cleared for one short delay after CLK rises and
* then charged until CLK falls, so its voltage measures the clock high time.
xrclk1 clk reference_clk_n vdd vss inv wn=0.5 wp=1
xrclk2 reference_clk_n reference_clk vdd vss inv wn=0.5 wp=1
xrdelay1 reference_clk reference_delay_n vdd vss inv wn=0.42 wp=0.84
xrdelay2 reference_delay_n reference_clk_delay vdd vss inv wn=0.42 wp=0.84
xcrdelay reference_delay_n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5  $ 45 fF, clear pulse 0.4 to 0.9 ns
xrclear reference_clk_n reference_clk_delay reference_clear vdd vss nor2 wn=1 wp=4
xrcharge reference_clk reference_clk_delay reference_charge_n vdd vss nand2 wn=1 wp=1

* Reference capacitor, 12 units
xmswitch_reference reference reference_charge_n tail1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclear_reference reference reference_clear vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ leaves under 4 mV
xcref1 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref2 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref3 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref4 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref5 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref6 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref7 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref8 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref9 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref10 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref11 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcref12 reference vss sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Ramp for the hold delay
* The ramp charges from the same source as the reference, from the p2 edge
* until it crosses the reference, so Δt is the clock high time scaled by the
* capacitor ratio. It resets when p2 falls.
* The ramp switch also opens when CLK rises, ahead of the reference switch,
* because p2 outlasts the clock edge and a ramp that has not crossed (the
* first cycle after power-up) would otherwise share its charge with the
* reference.
xrampenable decided reference_clk ramp_enable vdd vss nor2 wn=0.5 wp=2
xramp late2 ramp_enable ramp_charge_n vdd vss nand2 wn=1 wp=1
xmswitch1 ramp1 ramp_charge_n tail1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreset1 ramp1 late2_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcbase ramp1 vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3  $ 7 ns at code 0

* Steer the source to ground between charges
* tail1 then stays near the VSG of the switches, as it does while charging.
* Left floating it rises to VDD and dumps its charge, mostly the channel of
* the source, into the next capacitor.
xidle reference_charge_n ramp_charge_n idle_n vdd vss nand2 wn=1 wp=1
xmswitch_idle vss idle_n tail1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Switch in the trim capacitors, one unit a step
* An off bit leaves its bottom plate floating, so it adds only the switch
* junction in series with the ramp.
xctrim0 ramp1 bottom0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xctrim1a ramp1 bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xctrim1b ramp1 bottom1 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xctrim2a ramp1 bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xctrim2b ramp1 bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xctrim2c ramp1 bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xctrim2d ramp1 bottom2 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xmtrim0 bottom0 trim0_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrim1 bottom1 trim1_on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrim2 bottom2 trim2_on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Buffer the trim pins
xtr0a trim0 trim0_n vdd vss inv wn=0.5 wp=1
xtr0b trim0_n trim0_on vdd vss inv wn=0.5 wp=1
xtr1a trim1 trim1_n vdd vss inv wn=0.5 wp=1
xtr1b trim1_n trim1_on vdd vss inv wn=0.5 wp=1
xtr2a trim2 trim2_n vdd vss inv wn=0.5 wp=1
xtr2b trim2_n trim2_on vdd vss inv wn=0.5 wp=1

* Compare the ramp with the reference
* A PMOS pair, because the reference sits at 0.36 to 0.47 V. The gain stage
* trips at 0.64 V (0.70 V at ss, -40 C), below the first stage's high level of
* the reference plus the pair's VSG.
xmin1 compare_a ramp1 compare_tail compare_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin2 compare_out reference compare_tail compare_tail sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmirror_a compare_a compare_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmmirror_b compare_out compare_a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgain gain compare_out vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdet1a gain crossed_n vdd vss inv wn=0.5 wp=1
xdet1b crossed_n sense1 vdd vss inv wn=0.5 wp=1
xdet1c sense1 decided vdd vss inv wn=0.5 wp=1

* Ramp for the decision delay
xmswitch2 ramp2 sense1 tail2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmreset2 ramp2 sense1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcdecision ramp2 vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ 14 fF, 1.5 ns
xdet2 ramp2 sense2 vdd vss inv wn=0.42 wp=0.84

* Gate the hold, strobe and dac windows with p2
xhold late2_n decided hold_raw vdd vss nor2 wn=0.5 wp=2
xstrobe late2_n sense1 strobe_raw vdd vss nor2 wn=0.5 wp=2
xdac late2_n sense2 dac_raw vdd vss nor2 wn=0.5 wp=2
xhold_n hold_raw hold_raw_n vdd vss inv wn=0.5 wp=1
xstrobe_n strobe_raw strobe_raw_n vdd vss inv wn=0.5 wp=1
xdac_n dac_raw dac_raw_n vdd vss inv wn=0.5 wp=1

* Drive the windows, 0.1 pF each
xha hold_raw hold_mid vdd vss inv wn=1 wp=2
xhb hold_mid hold vdd vss inv wn=4 wp=8
xhba hold_raw_n holdb_mid vdd vss inv wn=1 wp=2
xhbb holdb_mid holdb vdd vss inv wn=4 wp=8
xsa strobe_raw strobe_mid vdd vss inv wn=1 wp=2
xsb strobe_mid strobe vdd vss inv wn=4 wp=8
xsba strobe_raw_n strobeb_mid vdd vss inv wn=1 wp=2
xsbb strobeb_mid strobeb vdd vss inv wn=4 wp=8
xda dac_raw dac_mid vdd vss inv wn=1 wp=2
xdb dac_mid dac vdd vss inv wn=4 wp=8
xdba dac_raw_n dacb_mid vdd vss inv wn=1 wp=2
xdbb dacb_mid dacb vdd vss inv wn=4 wp=8

* Estimate wire loads
cw_ramp1 ramp1 vss 2f
cw_reference reference vss 2f
cw_ramp2 ramp2 vss 1f
cw_p1 p1 vss 5f
cw_p1b p1b vss 5f
cw_p2 p2 vss 3f
cw_p2b p2b vss 3f

.ends phase_gen
