Simulation time
===============

Each ngspice run is one single-threaded process. The times below are the wall time of each run (from the writing of its deck to its last output) in the sign-off run inside ``.ci/run`` in a clean clone of commit 6816a43 on 2026-12-21, on the 8-core build machine with nothing else running. Mismatch and sample benches give the mean over their runs. The OTA is extracted from its layout in every stage bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - ramp, 68 conversions
     - 1258 s
     - 1285 s
     - 1217 s
   * - sine, 67 conversions
     - 1287 s
     - 1396 s
     - 1275 s
   * - startup, 16 conversions
     - 347 s
     - 356 s
     - 315 s
   * - flash
     - 75 s
     - 72 s
     - 73 s
   * - comparator, a sample (mean of 30)
     - 22 s
     - 19 s
     - 17 s
   * - phase_gen
     - 41 s
     - 41 s
     - 38 s
   * - ota_loop, a run (mean)
     - 5 s
     - 8 s
     - 7 s
   * - caps, a sample (mean)
     - 0 s
     -
     -
   * - mismatch, 9 conversions a sample (mean of 40 at 0 C and 40 at -40 C)
     -
     - 158 s
     -

The whole ``.ci/run`` took 3593 s (59.9 minutes) of wall time against the 30 minutes of the plan, and a 68-conversion stage transient about 1250 s against the 5 CPU-minutes that the plan gives a 64-conversion one. Each long transient took 17 to 28 % longer than in the run of commit 9ab4cac (1004 s for the ramp at typical then, 47.8 minutes for the whole run); between the two runs the extracted OTA gained four tail and four sink fingers and the ramp a fourth warm-up conversion, and what each of them costs was not measured. Both stand in ``signoff/pending`` (``cpu_budget``), with the attempts in the note on the simulation time with the extracted OTA. The 80 mismatch samples of the 9-conversion record, each die at its own code, make up the largest share after the six long transients.

Outside CI: the trim search at the five processes (``make trim-processes``) took 27.4 minutes of wall time and 101 CPU-minutes, and the 40-die search (``make trim-seeds``) 117 minutes and 756 CPU-minutes, the two sharing the machine with each other and with ``make ends`` and ``make crossed``; about 2.4 minutes of CPU a code.

The run of commit 91c500b
-------------------------

The clean-clone ``.ci/run`` of commit 91c500b, which adds the model bench and its planted fault, did not finish green. It took 6347 s of wall time in all, and its stage configuration ran for 5278 s before its faults stage, which took 978 s and caught all three of that configuration's faults. A mismatch sample took 270 s on average, against 158 s in the run of commit 6816a43 with the same record, and the ramp at typical and the sine at slow passed the 30-minute time-out of sign-off, while the sines at typical and fast ended at 1767 and 1793 s. The model bench, which in that commit ran its block benches and its 14-conversion transistor record one after the other, took 602, 633 and 594 s at typical, slow and fast. It now runs the record beside the block benches, as it did in the model runs before that commit, to shorten the tail of the run, where the planted fault runs it once more at each corner. The sign-off configuration now triples its time-outs (``patience = 3``), as the corner runs outside sign-off already did; that change was not run through ``.ci/run`` before it was submitted.
