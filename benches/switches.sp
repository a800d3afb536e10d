* Switch on-resistance testbench

.param wvrefp = 40  $ lvt at L 0.35, 247 ohm at ss
.param wvrefn = 9  $ 252 ohm at ss
.param wbottom = 20  $ 60 ohm at ss, 2.7 GHz with 1 pF

* Power the switches
vsupply vdd 0 {vdd}

* Clock through 50 ohm, on from 50 ns in each 100 ns period
vclock clock_source 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
vclockb clockb_source 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
rclock clock_source clk 50
rclockb clockb_source clkb 50

* Step the input by 50 mV from 0.55 to 1.05 V, once a period while off
vlevel level 0 pwl( 0 0.55 110n 0.55 110.1n 0.6 210n 0.6 210.1n 0.65 310n 0.65 310.1n 0.7
+ 410n 0.7 410.1n 0.75 510n 0.75 510.1n 0.8 610n 0.8 610.1n 0.85 710n 0.85 710.1n 0.9
+ 810n 0.9 810.1n 0.95 910n 0.95 910.1n 1.0 1010n 1.0 1010.1n 1.05)

* Load the input switch with a 0.25 pF top plate and draw 100 uA through 5 kohm
rboot_source level boot_in 25
xboot boot_in boot_out clk clkb vdd 0 bootstrap_w12
cboot boot_out 0 0.25p
vboot_sink boot_sink level -0.5
rboot_load boot_out boot_sink 5k

* Load the half-size flip switch with 0.5 pF
rflip_source level flip_in 25
xflip flip_in flip_out clk clkb vdd 0 bootstrap_w6
cflip flip_out 0 0.5p
vflip_sink flip_sink level -0.5
rflip_load flip_out flip_sink 5k

* Feed the reference switches through 10 ohm
vvrefp vrefp_source 0 1.05
rvrefp vrefp_source vrefp 10
xmvrefp vrefp_out 0 vrefp vrefp sky130_fd_pr__pfet_01v8_lvt w={wvrefp} l=0.35 ad={wvrefp*0.29} as={wvrefp*0.29} pd={2*wvrefp+0.58} ps={2*wvrefp+0.58}
vvrefp_sink vrefp_sink 0 0.55
rvrefp_load vrefp_out vrefp_sink 5k
vvrefn vrefn_source 0 0.55
rvrefn vrefn_source vrefn 10
xmvrefn vrefn vdd vrefn_out 0 sky130_fd_pr__nfet_01v8 w={wvrefn} l=0.15 ad={wvrefn*0.29} as={wvrefn*0.29} pd={2*wvrefn+0.58} ps={2*wvrefn+0.58}
vvrefn_sink vrefn_sink 0 0.05
rvrefn_load vrefn_out vrefn_sink 5k

* Hold the bottom-plate switch at 0.35 V
vvcmx vcmx_source 0 0.35
rvcmx vcmx_source vcmx 10
xmbottom bottom_plate vdd vcmx 0 sky130_fd_pr__nfet_01v8 w={wbottom} l=0.15 ad={wbottom*0.29} as={wbottom*0.29} pd={2*wbottom+0.58} ps={2*wbottom+0.58}
vbottom_sink bottom_sink 0 -0.15
rbottom_load bottom_plate bottom_sink 5k

.save v(level) v(boot_in) v(boot_out) v(boot_sink) v(flip_in) v(flip_out) v(flip_sink) v(xboot.gate)
+ v(vrefp) v(vrefp_out) v(vrefn) v(vrefn_out) v(vcmx) v(bottom_plate)
.tran 0.1n 1100n

* Read the on-resistance at the end of each on phase
.meas tran ron_boot0 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=98n
.meas tran ron_boot1 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=198n
.meas tran ron_boot2 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=298n
.meas tran ron_boot3 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=398n
.meas tran ron_boot4 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=498n
.meas tran ron_boot5 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=598n
.meas tran ron_boot6 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=698n
.meas tran ron_boot7 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=798n
.meas tran ron_boot8 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=898n
.meas tran ron_boot9 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=998n
.meas tran ron_boot10 find par('(v(boot_in)-v(boot_out))*5000/(v(boot_out)-v(boot_sink))') at=1098n
.meas tran ron_flip0 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=98n
.meas tran ron_flip1 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=198n
.meas tran ron_flip2 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=298n
.meas tran ron_flip3 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=398n
.meas tran ron_flip4 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=498n
.meas tran ron_flip5 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=598n
.meas tran ron_flip6 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=698n
.meas tran ron_flip7 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=798n
.meas tran ron_flip8 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=898n
.meas tran ron_flip9 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=998n
.meas tran ron_flip10 find par('(v(flip_in)-v(flip_out))*5000/(v(flip_out)-v(flip_sink))') at=1098n

* Reduce over 0.55 to 1.05 V
.meas tran ron_boot_max_ohm param='max(max(max(max(max(max(max(max(max(max(ron_boot0, ron_boot1), ron_boot2), ron_boot3), ron_boot4), ron_boot5), ron_boot6), ron_boot7), ron_boot8), ron_boot9), ron_boot10)'
.meas tran ron_boot_min_ohm param='min(min(min(min(min(min(min(min(min(min(ron_boot0, ron_boot1), ron_boot2), ron_boot3), ron_boot4), ron_boot5), ron_boot6), ron_boot7), ron_boot8), ron_boot9), ron_boot10)'
.meas tran ron_boot_var_pct param='(ron_boot_max_ohm/ron_boot_min_ohm - 1)*100'
.meas tran ron_flip_max_ohm param='max(max(max(max(max(max(max(max(max(max(ron_flip0, ron_flip1), ron_flip2), ron_flip3), ron_flip4), ron_flip5), ron_flip6), ron_flip7), ron_flip8), ron_flip9), ron_flip10)'
.meas tran ron_flip_min_ohm param='min(min(min(min(min(min(min(min(min(min(ron_flip0, ron_flip1), ron_flip2), ron_flip3), ron_flip4), ron_flip5), ron_flip6), ron_flip7), ron_flip8), ron_flip9), ron_flip10)'
.meas tran ron_vrefp_ohm find par('(v(vrefp)-v(vrefp_out))*5000/(v(vrefp_out)-0.55)') at=1098n
.meas tran ron_vrefn_ohm find par('(v(vrefn)-v(vrefn_out))*5000/(v(vrefn_out)-0.05)') at=1098n
.meas tran ron_bottom_ohm find par('(v(vcmx)-v(bottom_plate))*5000/(v(bottom_plate)+0.15)') at=1098n
.meas tran boot_vgs_v find par('v(xboot.gate)-v(boot_out)') at=1098n

.end
