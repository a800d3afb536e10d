Common mode at the residue instant over the ramp at slow
========================================================

In the clean-clone sign-off run of commit 9ab4cac the output common mode at the residue instant reached 10.45 mV off VCM over the ramp at slow (ss, 1.62 V, -40 C, code 3), against 10 mV; typical read 9.12 mV and fast 3.87 mV, and over the sine 4.9 to 6.5 mV. The trim record at ss, 27 C, 1.8 V read at most 4.5 mV at the residue instant for every code, and the stage record at the supply and temperature ends at most 7 mV, so the ramp's 64 levels find a worse case than the 6 levels of the record.

Cause, read from that run's ramp waveform at slow: the miss is the first conversion that the ramp reads (-0.49 V, after three warm-up conversions at the same level), at -10.45 mV; the next two read -6.39 and -4.06 mV, and every later conversion lies between -2.8 and +0.4 mV. So it is the common mode still returning from the DC operating point, where the outputs start near a rail (see the note on the common-mode start-up), which at ss, 1.62 V, -40 C takes longer than the three warm-up conversions.

Fix: the ramp takes four warm-up conversions (``RAMP_WARMUP`` in ``benhold/stimuli.py``); the trim, mismatch and sine records keep three. The ramp holds its first level, -0.49 V at the edge of the swing, through the warm-up, which is where the common mode returns from the rail slowest; the three faster CMFB start-ups tried earlier (see the note on the CMFB share) each broke headroom, phase margin or the start-up itself. With four warm-up conversions the ramp at slow read 6.97 mV at the residue instant and 6.22 mV at the strobe, residue error 0.67 mV, with the OTA of that run (tail 280 uA).

Runs: ``signoff run signoff/benhold.toml`` inside ``.ci/run`` in a clean clone of commit 9ab4cac, and its ``ramp.raw`` at slow read with ``benhold.conversions.extract`` conversion by conversion; the fix with ``make bench BENCH=ramp CORNER=slow`` (``signoff sim``), outside CI.
