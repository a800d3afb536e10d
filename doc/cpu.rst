Simulation time
===============

Each ngspice run is one single-threaded process. The times below are the wall time of each run in the sign-off run inside ``.ci/run`` in a clean clone of commit c7309f8 on 2026-12-21, on the 8-core build machine. During that run the machine also carried two further simulation jobs (the crossed corners and the supply and temperature ends, two runs at a time), so the times are somewhat longer than the CPU time of each run. Mismatch benches give the mean over their samples. The OTA is extracted from its layout in every stage bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
     - Budget
   * - ramp, 66 conversions
     - 1400 s
     - 1429 s
     - 1140 s
     - 300 s
   * - sine, 66 conversions
     - 1315 s
     - 1398 s
     - 1338 s
     - 300 s
   * - startup, 16 conversions
     - 265 s
     - 267 s
     - 222 s
     -
   * - flash
     - 158 s
     - 160 s
     - 140 s
     -
   * - comparator, a sample of 30
     - 25 s
     - 29 s
     - 28 s
     -
   * - phase_gen
     - 66 s (mean of the three corners)
     -
     -
     -
   * - ota_loop, a run
     - 16 s (mean of 23 runs)
     -
     -
     -
   * - caps, a sample
     - 0.3 s
     -
     -
     -
   * - mismatch, 8 conversions a sample
     -
     - not run: the 40 dice have no trim codes yet, and every sample stops at once
     -
     - 60 s

A 66-conversion transient with the extracted OTA costs about three times the 447 s that the schematic OTA took in the first build, because of the extracted netlist, whose units are simulated one by one and whose wiring capacitance adds nodes. The 5-CPU-minute budget of a 64-conversion transient is missed by a factor of four, and it stands in ``signoff/pending``. A run of the 8-conversion record with the extracted OTA took about 90 s on a lightly loaded core (one code of the ss trim search), so the 80 mismatch samples, once their codes are recorded, will add about 120 CPU-minutes to the sign-off run.

Continuous integration
----------------------

``bash .ci/run`` in a fresh clone of commit c7309f8 with an empty HOME, on the same machine and with the same further jobs beside it, took 1702 s of wall time (28 minutes), against the 30-minute aim, with the mismatch samples stopping at once. It ended with exit status 2, because two rows that it missed (the held SFDR and the common mode over the sine) were not yet listed in ``signoff/pending``. They are listed now.

The same run on commit a3e169a, in a fresh clone with an empty HOME and with nothing else running beside it, took 1663 s of wall time (28 minutes) and ended with exit status 0: SIGNOFF OPEN for the stage and SIGNOFF PASS for the OTA. Its full-stage runs took 1440, 1431 and 1323 s (ramp), 1397, 1434 and 1213 s (sine) and 388, 349 and 334 s (startup) at typical, slow and fast, so the long runs cost about as much on a quiet machine, and the extracted OTA roughly triples the cost of a stage transient.

The trim search at the five processes took 24 minutes of wall time and 70 CPU-minutes, and the ss search alone 12 minutes.
