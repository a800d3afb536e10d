Simulation time
===============

Each ngspice run is one single-threaded process. The times below are the wall time of each run in the sign-off run of 2026-12-20 (``signoff run signoff/benhold.toml`` on the 8-core build machine, 26 minutes in all, 185 CPU-minutes). signoff keeps at most one run on each core, so the wall time of a run is close to its CPU time. Mismatch benches give the mean over their samples.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
     - Budget
   * - ramp, 66 conversions
     - 447 s
     - 457 s
     - 423 s
     - 300 s
   * - sine, 66 conversions
     - 427 s
     - 440 s
     - 408 s
     - 300 s
   * - startup, 20 conversions
     - 151 s
     - 151 s
     - 142 s
     -
   * - mismatch, 12 conversions a sample, 40 samples at -40 C and 40 at 0 C
     -
     - 92 s and 94 s
     -
     - 60 s
   * - comparator, a sample
     - 19 s
     -
     -
     -
   * - flash
     - 70 s
     - 71 s
     - 66 s
     -
   * - ota_loop
     - 2.1 s
     - 2.7 s
     - 1.9 s
     -
   * - caps, a sample
     - 0.3 s
     -
     -
     -

The full-stage transients are over their budget by about half. Each conversion costs about 7 s, because the stage holds several hundred kit transistors, with 14 bootstrapped switches in the stage and 4 more in the next-stage load, and the accuracy of the residue needs ``reltol=1e-4``. With the default ``reltol=1e-3`` a 4-conversion check moved the residue by up to 1.4 mV, and a larger ``trtol`` moved the hold by 2.5 mV, so neither is used. The comparator offset row has since been extended to the slow and fast corners, which adds 60 samples of about 19 s.


Continuous integration
----------------------

``bash .ci/run`` in a fresh clone with an empty HOME, on the same 8-core machine on 2026-12-20, took 1399 s of wall time (23 minutes), of which 1392 s were the sign-off run, against the 30-minute aim. It ended SIGNOFF OPEN with exit status 0.
