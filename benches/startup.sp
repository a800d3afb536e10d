Benhold start-up

.include ip/stage.sp
.include ip/flash.sp
.include trim/codes.spice
.include benches/stage_fixture.inc
.include benches/stimuli/startup.inc

* Supply ramps from zero in 100 ns with the clock running and following it
vdd vdd 0 pwl(0 0 100n {vdd})
vclk_unit clk_unit 0 pulse(0 1 5n 100p 100p 49.9n 100n)
bclk clk_s 0 v = v(vdd) * v(clk_unit)

.save v(src_p) v(src_n) v(outp) v(outn) v(dhi) v(dlo) v(p2e) v(xdut.ph1e) v(xdut.strobe)

.tran 1n {tstop}
.control
run
set filetype=binary
write startup.raw
.endc
.end
