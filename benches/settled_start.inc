* Settled start of the common-mode loop

* Close the loop through the operating point
* The CMFB sense node has no DC path, so the operating point alone leaves the output common mode near a
* rail, and the loop needs about three conversions to bring it back. Until 1 ns this source holds the
* sense node at the output common mode less the settled drop across a sense capacitor (VCM - vcmref), as
* the capacitors do once settled, so the operating point is the settled state of the loop. From 2 ns it
* carries no current. The stage netlist is unchanged.
vsettle settle 0 pwl(0 1 1n 1 2n 0)
bsettle_target settle_target 0 v = 0.5 * (v(outp) + v(outn)) - v(vcm) + v(xdut.xota.vcmref)
bsettle 0 xdut.xota.vcmfb i = v(settle) * (v(settle_target) - v(xdut.xota.vcmfb))
