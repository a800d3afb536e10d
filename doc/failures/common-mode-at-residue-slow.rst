Common mode at the residue instant over the ramp at slow
========================================================

In the clean-clone sign-off run of commit 9ab4cac the output common mode at the residue instant reached 10.45 mV off VCM over the ramp at slow (ss, 1.62 V, -40 C, code 3), against 10 mV; typical read 9.12 mV and fast 3.87 mV, and over the sine 4.9 to 6.5 mV. The trim record at ss, 27 C, 1.8 V read at most 4.5 mV at the residue instant for every code, and the stage record at the supply and temperature ends at most 7 mV, so the ramp's 64 levels find a worse case than the 6 levels of the record.

Cause: not found yet; the waveforms of the ramp at slow have not been read for it. The row stands in ``signoff/pending`` with its figure; no attempt to mend it is recorded yet.

Runs: ``signoff run signoff/benhold.toml`` inside ``.ci/run`` in a clean clone of commit 9ab4cac.
