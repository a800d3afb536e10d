Benhold ramp

.include ip/stage.sp
.include ip/flash.sp
.include trim/codes.spice
.include benches/supply.inc
.include benches/stage_fixture.inc
.include benches/stimuli/ramp.inc

.save v(src_p) v(src_n) v(outp) v(outn) v(dhi) v(dlo) v(p2e) v(xdut.ph1e) v(xdut.strobe)
.save i(vdd) i(vrefp_src) i(vrefn_src) i(vcm_src) i(vcmx_src)

* Power over the converting record, supply and bench bias current together
.meas tran ivdd avg i(vdd) from=200n to={tstop}
.meas tran irefp avg i(vrefp_src) from=200n to={tstop}
.meas tran irefn avg i(vrefn_src) from=200n to={tstop}
.meas tran ivcm avg i(vcm_src) from=200n to={tstop}
.meas tran ivcmx avg i(vcmx_src) from=200n to={tstop}
.meas tran power_mw param='1e3 * (abs(ivdd) * vdd + abs(irefp) * 1.05 + abs(irefn) * 0.55 + abs(ivcm) * 0.8 + abs(ivcmx) * 0.35)'

.tran 50p {tstop}
.control
run
set filetype=binary
write ramp.raw
.endc
.end
