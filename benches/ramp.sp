Benhold ramp

.include ip/stage.sp
.include ip/flash.sp
.include trim/codes.spice
.include benches/supply.inc
.include benches/stage_fixture.inc
.include benches/stimuli/ramp.inc
.include benches/settled_start.inc
.include benches/stage_start.inc

.save v(src_p) v(src_n) v(outp) v(outn) v(dhi) v(dlo) v(p2e) v(xdut.ph1e) v(xdut.strobe)
.save i(vdd) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vcmx_src)

.tran 1n {tstop}
.control
run
set filetype=binary
write ramp.raw
.endc
.end
