Simulation time with the extracted OTA
======================================

The plan gives a 64-conversion transient 5 CPU-minutes and the whole continuous-integration run 30 minutes of wall time on 8 cores. With the OTA extracted from its layout in every stage bench, a 66-conversion transient took 1140 to 1430 s, and the extracted netlist (220 devices, the fingers of each transistor one by one, and its wiring capacitance) costs about three times the schematic OTA.

Attempts:

1. The trim and mismatch record was cut from 12 to 8 conversions (review row R3-7); it is 9 now, with three warm-up conversions (see the note on the common-mode start-up). This takes a third off each mismatch sample and leaves the stage transients as they were.
2. A looser simulator tolerance, ``reltol=1e-3`` in place of the sign-off's ``1e-4``: a five-conversion run of the trim record at tt, code 3, took 190 s of CPU in place of 286 s (33 % less, on a loaded machine), but the held output moved by up to 1.4 mV and the common mode at the strobe by 14 mV, so the tolerance stays.
3. Gear integration (``method=gear``) in place of the trapezoidal rule: the same run took 372 s, 30 % more, with the figures within 0.05 mV. Not taken.
4. Records that start with the common-mode loop settled and read after one warm-up conversion, a mismatch record of 6 conversions, a ramp of 40 levels, a lighter next-stage load in the fixture, and a comparator bisection of 10 steps. The KLU solver, 9 % faster on one record, was not taken, because it made the operating point of a settled record fail to converge. Each is measured before and after on the page on the simulation time. The clean-clone ``.ci/run`` of commit 8cf9475 then took 5214 s of wall time and 34,548 s of CPU.

Runs: the five-conversion copy of the trim deck at tt, 27 C, 1.8 V, code 3, with the extracted OTA, under each option, outside CI, timed with ``/usr/bin/time``. Attempt 4: the runs named on the page on the simulation time.

Not met. The budget of a transient and of the CI run stands in ``signoff/pending`` with the figures of that run. A stage conversion still costs about 18 s of an idle core, most of it in the edges of the clocks and the strobe, and the mismatch samples alone take about half of the whole run.

Later the stage runs were made cheaper without touching a circuit or a record: one netlist expansion a run, an operating point that Newton reaches without stepping, and the OTA signed off and simulated on a Magic extraction with its parallel fingers merged (see the page on the simulation time). The clean-clone run of commit 0e59444 then took 1656 s of wall time and 11,039 CPU-s, within the budget, and the budget left ``signoff/pending``. The unchanged block benches ran about twice as fast in that run as in the run of commit 8cf9475, so part of the gain is the machine.
