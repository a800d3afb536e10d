Settled start of the stage benches
==================================

The stage transients start from the DC operating point, where the CMFB sense node has no DC path. At slow the output common mode of the first conversion sat 162 mV above VCM at the strobe and 61 mV below it one conversion later, so every record spent three warm-up conversions (the ramp four) before it could be read. The benches now start with the common-mode loop settled, and one warm-up conversion clears the rest of the operating point.

Attempts, each on the 9-conversion mismatch deck at slow, trim code 3, run with ngspice outside sign-off:

1. An ideal high-gain loop on the sense node during the operating point (control voltage = VDD - 0.7 V + 1000 (CM - VCM), released at 1 ns). Gmin stepping, source stepping and the transient operating point all failed to converge in more than six minutes, because the gain of 1000 came on top of the OTA's own common-mode gain. Not taken.
2. ``.ic`` on the sense node, the CMFB gates and vcmref at VDD - 0.7 V, with both outputs at VCM. The operating point converged at once, but the settled control voltage at slow is 0.27 V, not 0.92 V, so the common mode of the first conversion sat 520 mV below VCM and took three conversions to return. A fixed guess cannot serve every corner and die. Not taken.
3. Until 1 ns a bench source holds the sense node at the output common mode less VCM plus vcmref, which is the drop that a settled sense capacitor carries. This closes the loop at unity gain, as the capacitors do in the transient, so the operating point converges as before and is the settled state (control voltage 0.284 V against 0.272 V settled). The first conversion read 2.0 mV from VCM at the strobe, and its held output came within 0.06 mV and its residue within 0.03 mV of the later conversions at the same level. Taken (``benches/settled_start.inc``).

The source closes a loop of the OTA's common-mode gain through the operating point, which makes that operating point harder to find, and the KLU solver made it worse. With KLU the model record at typical, code 3, failed gmin and source stepping and had run for 17 minutes in ngspice's transient operating point when its sign-off run was stopped, and the nominal die at typical with the next stage's bootstrapped switches in the fixture did the same. With Sparse the model record converged in gmin stepping in 45 s, and the bootstrapped-load deck fell back to the transient operating point and finished it within a minute. The stage transients therefore keep Sparse. In the clean-clone sign-off run of commit 8cf9475, 7 of the 80 mismatch samples and the ramp at typical fell back to the transient operating point with Sparse and took no longer than the others (a mismatch sample 200 to 243 s against 154 to 216 s for samples that converged in gmin stepping). A stage transient that runs far longer than its record should is the first sign of this.

The trim search keeps its start from the bare operating point and its three warm-up conversions, because its codes were searched on that record. The start-up bench keeps its start from a dead supply.
