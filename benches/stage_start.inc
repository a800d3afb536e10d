* Operating point of the stage testbenches

* The stage starts at t = 0 with CLK low, late in p2, after the strobe. At DC its summing nodes,
* its delay capacitors and its comparator gates float, so the bare operating point has no single
* answer: ngspice's Newton iteration failed on it at every corner and needed gmin stepping, or
* the transient fallback, which can leave a latch metastable. The lines below give the charge of
* the floating nodes (.ic, released when the transient starts) and a starting guess for the rest
* (.nodeset). Before the first sampling instant p1 resets every one of them. The stage netlist is
* unchanged.

* Hold-delay capacitors, ramp past the reference
.ic v(xdut.xphase.ramp1)=0.5 v(xdut.xphase.reference)=0.4

* Comparator gates, each comparator decided
.ic v(xdut.xflash.gatehip)=1.0 v(xdut.xflash.gatehin)=0.9 v(xdut.xflash.gatelop)=0.9 v(xdut.xflash.gatelon)=1.0

* Outputs and CMFB sense node at their settled levels
* With the summing nodes floating the differential loop is open at DC, and an offset under
* mismatch drives the outputs to the rails. Holding the outputs at VCM and the sense node at its
* settled level, read at each process, keeps the OP near the settled state.
.ic v(outp)=0.8 v(outn)=0.8
.ic v(xdut.xota.vcmfb)={process_index == 1 ? 0.332 : (process_index == 2 ? 0.836 : 0.564)}

* Phase generator logic, high
.nodeset v(xdut.xphase.clk_n)={vdd} v(xdut.xphase.xen1.mid)={vdd} v(xdut.xphase.xen2.mid)={vdd}
.nodeset v(xdut.xphase.enable2)={vdd} v(xdut.xphase.no1)={vdd} v(xdut.xphase.early2)={vdd}
.nodeset v(xdut.xphase.early1_n)={vdd} v(xdut.xphase.lead1_n)={vdd} v(xdut.xphase.lead2)={vdd}
.nodeset v(xdut.xphase.late2)={vdd} v(xdut.xphase.late1_n)={vdd} v(xdut.xphase.p1_mid)={vdd}
.nodeset v(xdut.xphase.p1e_mid)={vdd} v(xdut.xphase.p2b_mid)={vdd} v(xdut.xphase.p2e_mid_n)={vdd}
.nodeset v(xdut.xphase.p2eb_mid)={vdd} v(xdut.xphase.out1_mid)={vdd} v(xdut.xphase.out2e_mid_n)={vdd}
.nodeset v(xdut.xphase.reference_clk_n)={vdd} v(xdut.xphase.reference_delay_n)={vdd}
.nodeset v(xdut.xphase.reference_charge_n)={vdd} v(xdut.xphase.decided)={vdd}
.nodeset v(xdut.xphase.ramp_charge_n)={vdd} v(xdut.xphase.xramp.mid)={vdd}
.nodeset v(xdut.xphase.crossed_n)={vdd} v(xdut.xphase.xhold.mid)={vdd} v(xdut.xphase.xstrobe.mid)={vdd}
.nodeset v(xdut.xphase.strobe_raw)={vdd} v(xdut.xphase.xdac.mid)={vdd} v(xdut.xphase.dac_raw)={vdd}
.nodeset v(xdut.xphase.hold_raw_n)={vdd} v(xdut.xphase.hold_mid)={vdd} v(xdut.xphase.strobeb_mid)={vdd}
.nodeset v(xdut.xphase.dacb_mid)={vdd}

* Phase generator logic, low
.nodeset v(xdut.xphase.clk_p)=0 v(xdut.xphase.enable1)=0 v(xdut.xphase.early1)=0 v(xdut.xphase.no2)=0
.nodeset v(xdut.xphase.lead1)=0 v(xdut.xphase.late1)=0 v(xdut.xphase.xor1.mid)=0
.nodeset v(xdut.xphase.early2_n)=0 v(xdut.xphase.lead2_n)=0 v(xdut.xphase.xor2.mid)=0
.nodeset v(xdut.xphase.late2_n)=0 v(xdut.xphase.p1b_mid)=0 v(xdut.xphase.p1e_mid_n)=0
.nodeset v(xdut.xphase.p1eb_mid)=0 v(xdut.xphase.p2_mid)=0 v(xdut.xphase.p2e_mid)=0
.nodeset v(xdut.xphase.out2_mid)=0 v(xdut.xphase.out2e_mid)=0 v(xdut.xphase.reference_clk)=0
.nodeset v(xdut.xphase.reference_clk_delay)=0 v(xdut.xphase.xrclear.mid)=0
.nodeset v(xdut.xphase.reference_clear)=0 v(xdut.xphase.xrcharge.mid)=0
.nodeset v(xdut.xphase.xrampenable.mid)=0 v(xdut.xphase.ramp_enable)=0 v(xdut.xphase.idle_n)=0
.nodeset v(xdut.xphase.xidle.mid)=0 v(xdut.xphase.sense1)=0 v(xdut.xphase.sense2)=0
.nodeset v(xdut.xphase.hold_raw)=0 v(xdut.xphase.strobe_raw_n)=0 v(xdut.xphase.dac_raw_n)=0
.nodeset v(xdut.xphase.holdb_mid)=0 v(xdut.xphase.strobe_mid)=0 v(xdut.xphase.dac_mid)=0

* Trim buffers at the code
.nodeset v(xdut.xphase.trim0_n)={(1 - trim0) * vdd} v(xdut.xphase.trim0_on)={trim0 * vdd}
.nodeset v(xdut.xphase.trim1_n)={(1 - trim1) * vdd} v(xdut.xphase.trim1_on)={trim1 * vdd}
.nodeset v(xdut.xphase.trim2_n)={(1 - trim2) * vdd} v(xdut.xphase.trim2_on)={trim2 * vdd}

* Comparators and decision latches, upper one above and lower one below its threshold
.nodeset v(xdut.xflash.xcmphi.lp)=0 v(xdut.xflash.xcmphi.ln)={vdd}
.nodeset v(xdut.xflash.xcmplo.lp)={vdd} v(xdut.xflash.xcmplo.ln)=0
.nodeset v(xdut.xflash.xcmphi.dp)=0 v(xdut.xflash.xcmphi.dn)=0 v(xdut.xflash.xcmphi.tail)=0
.nodeset v(xdut.xflash.xcmplo.dp)=0 v(xdut.xflash.xcmplo.dn)=0 v(xdut.xflash.xcmplo.tail)=0
.nodeset v(xdut.xflash.clk)={vdd} v(xdut.xflash.clkb)=0
.nodeset v(xdut.xflash.abovehi)={vdd} v(xdut.xflash.belowhi)=0
.nodeset v(xdut.xflash.abovelo)=0 v(xdut.xflash.belowlo)={vdd}
.nodeset v(xdut.xflash.qhi)={vdd} v(xdut.xflash.qhib)=0 v(xdut.xflash.qlo)=0 v(xdut.xflash.qlob)={vdd}

* OTA signal path, boosters and refresh buffer
* Read from the converged operating point at each process (ss at -40 C, tt and ff at their corners).
* The boosted cascodes leave Newton a narrow basin, so these follow the process.
.param start_ss = {process_index == 1}
.param start_ff = {process_index == 2}
.nodeset v(xdut.xota.up1)={start_ss ? 1.226 : (start_ff ? 1.580 : 1.398)}
.nodeset v(xdut.xota.up2)={start_ss ? 1.226 : (start_ff ? 1.580 : 1.398)}
.nodeset v(xdut.xota.fold1)={start_ss ? 0.278 : (start_ff ? 0.278 : 0.283)}
.nodeset v(xdut.xota.fold2)={start_ss ? 0.278 : (start_ff ? 0.278 : 0.283)}
.nodeset v(xdut.xota.bt1)={start_ss ? 0.491 : (start_ff ? 0.349 : 0.425)}
.nodeset v(xdut.xota.bt2)={start_ss ? 0.491 : (start_ff ? 0.349 : 0.425)}
.nodeset v(xdut.xota.ls1)={start_ss ? 1.215 : (start_ff ? 0.952 : 1.086)}
.nodeset v(xdut.xota.ls2)={start_ss ? 1.215 : (start_ff ? 0.952 : 1.086)}
.nodeset v(xdut.xota.na1)={start_ss ? 0.791 : (start_ff ? 1.486 : 1.146)}
.nodeset v(xdut.xota.na2)={start_ss ? 0.791 : (start_ff ? 1.486 : 1.146)}
.nodeset v(xdut.xota.rd1)={start_ss ? 0.644 : (start_ff ? 0.577 : 0.610)}
.nodeset v(xdut.xota.rd2)={start_ss ? 0.653 : (start_ff ? 0.576 : 0.613)}
.nodeset v(xdut.xota.rz)={start_ss ? 0.653 : (start_ff ? 0.576 : 0.613)}
.nodeset v(xdut.xota.vcn1)={start_ss ? 1.158 : (start_ff ? 1.093 : 1.128)}
.nodeset v(xdut.xota.vcn2)={start_ss ? 1.158 : (start_ff ? 1.093 : 1.128)}
