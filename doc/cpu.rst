Simulation time
===============

Each ngspice run is one single-threaded process. The times below are the wall time of each run (from the writing of its deck to its last output) in the sign-off run inside ``.ci/run`` in a clean clone of commit 9ab4cac on 2026-12-21, on the 8-core build machine with nothing else running. Mismatch and sample benches give the mean over their runs. The OTA is extracted from its layout in every stage bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - typical
     - slow
     - fast
   * - ramp, 67 conversions
     - 1004 s
     - 1033 s
     - 954 s
   * - sine, 67 conversions
     - 1097 s
     - 1107 s
     - 1068 s
   * - startup, 16 conversions
     - 285 s
     - 283 s
     - 274 s
   * - flash
     - 66 s
     - 69 s
     - 64 s
   * - comparator, a sample (mean of 30)
     - 20 s
     - 21 s
     - 18 s
   * - phase_gen
     - 39 s
     - 37 s
     - 35 s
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
     - 128 s
     -

The whole ``.ci/run`` took 2866 s (47.8 minutes) of wall time against the 30 minutes of the plan, and a 67-conversion stage transient about 1000 s against the 5 CPU-minutes that the plan gives a 64-conversion one. Both stand in ``signoff/pending`` (``cpu_budget``), with the attempts in the note on the simulation time with the extracted OTA. The 80 mismatch samples of the 9-conversion record, each die at its own code, make up the largest share after the six 67-conversion transients.

Outside CI: the trim search at the five processes (``make trim-processes``) took 28.6 minutes of wall time and 83 CPU-minutes on a machine shared with the first part of the mismatch-die search, about 2 minutes of CPU a code; the 40-die search is described in ``doc/trim.rst``.
