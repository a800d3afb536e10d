Simulation time
===============

Each ngspice run is one single-threaded process. ``.ci/run`` prints its wall time and the CPU time of every process that it ran (user and system, from the shell's ``times``), and ``python3 scripts/run_times.py build/signoff/benhold`` gives the time of each run in a sign-off folder, from its oldest to its newest file, grouped by bench and corner. The OTA is extracted from its layout in every stage bench.

The clean-clone run
-------------------

``bash .ci/run`` in a clean clone of commit 9a310b0 with an empty HOME, on 2026-12-23, on the 8-core build machine with nothing else running, took 1627 s of wall time (27.1 minutes) and 10,660 s of CPU, inside the 30 minutes and 14,000 CPU-s that the specification aims at. All three configurations ended SIGNOFF PASS: the stage's specification rows in 1214 s and its three planted faults in 347 s, then the MDAC's and the OTA's own configurations (under a minute each). The MDAC and the OTA are extracted in every bench. The table gives each bench's runs in that sign-off (``scripts/run_times.py``), beside the mean of the clean-clone run of commit 0e59444, in which the MDAC was simulated from its schematic and which took 1656 s of wall time and 11,039 CPU-s.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Runs
     - Mean before, s
     - Mean, s
     - Total, s
   * - faults/cs_unit_length_typo
     - 1
     - 329
     - 346
     - 346
   * - faults/flash_lower_taps_copied
     - 1
     - 119
     - 120
     - 120
   * - faults/p2e_driver_from_late_phase
     - 1
     - 74
     - 67
     - 67
   * - spec/caps/typical
     - 30
     - 0
     - 1
     - 41
   * - spec/comparator/fast
     - 30
     - 14
     - 12
     - 366
   * - spec/comparator/slow
     - 30
     - 16
     - 14
     - 433
   * - spec/comparator/typical
     - 30
     - 15
     - 14
     - 433
   * - spec/flash/fast
     - 1
     - 65
     - 57
     - 57
   * - spec/flash/slow
     - 1
     - 65
     - 59
     - 59
   * - spec/flash/typical
     - 1
     - 64
     - 56
     - 56
   * - spec/mismatch/slow
     - 40
     - 61
     - 50
     - 2002
   * - spec/mismatch/slow_temp_0
     - 40
     - 61
     - 55
     - 2188
   * - spec/model/fast
     - 1
     - 194
     - 183
     - 183
   * - spec/model/slow
     - 1
     - 204
     - 200
     - 200
   * - spec/model/typical
     - 1
     - 203
     - 201
     - 201
   * - spec/ota_loop/fast
     - 1
     - 4
     - 4
     - 4
   * - spec/ota_loop/slow
     - 21
     - 7
     - 6
     - 121
   * - spec/ota_loop/typical
     - 1
     - 4
     - 3
     - 3
   * - spec/phase_gen/fast
     - 1
     - 36
     - 29
     - 29
   * - spec/phase_gen/slow
     - 1
     - 38
     - 32
     - 32
   * - spec/phase_gen/typical
     - 1
     - 39
     - 32
     - 32
   * - spec/ramp/fast
     - 1
     - 288
     - 339
     - 339
   * - spec/ramp/slow
     - 1
     - 349
     - 371
     - 371
   * - spec/ramp/typical
     - 1
     - 330
     - 355
     - 355
   * - spec/sine/fast
     - 1
     - 459
     - 507
     - 507
   * - spec/sine/slow
     - 1
     - 571
     - 564
     - 564
   * - spec/sine/typical
     - 1
     - 512
     - 551
     - 551
   * - spec/startup/fast
     - 1
     - 126
     - 147
     - 147
   * - spec/startup/slow
     - 1
     - 128
     - 162
     - 162
   * - spec/startup/typical
     - 1
     - 132
     - 128
     - 128

The mismatch samples ran 10 to 18 % faster with the MDAC drawn, and the ramps, sines and start-ups from 3 % faster to 27 % slower, while the comparator, flash and phase generator benches, which the MDAC does not reach, ran 7 to 19 % faster. Eight runs share the machine throughout a sign-off, so the seconds of one bench depend on what ran beside it. The work did not grow: every stage bench saved about 2 % fewer timepoints (ramp at slow 29,707 against 30,261, sine at typical 43,882 against 44,849, start-up at slow 11,461 against 11,634), and the instruction counts below measure a conversion's cost. The planted fault on the Cs units now redraws the layout before its runs.

A second clean-clone run, of commit cdfc3de (documents changed only), printed the same values for every row of the three configurations and took 1784 s of wall time (29.7 minutes) and 11,738 CPU-s, with the stage's specification rows in 1347 s against 1214 s. The wall time is close to the 30 minutes that the specification aims at, and it moves by about 10 % between runs of the same circuits.

With the OTA's CMFB sense switches widened and the trim codes searched again, ``bash .ci/run`` in a clean clone of commit aed0543 on 2026-12-23, on the 8-core build machine with nothing else running, took 1985 s of wall time (33.1 minutes) and 13,586 CPU-s, with all three configurations SIGNOFF PASS and the stage's specification rows in 1560 s. That is inside the 14,000 CPU-s but over the 30 minutes that the specification aims at. The change itself leaves the work of a conversion as it was: the mismatch deck of seed 1 at slow, 0 C, with ``rusage all``, run side by side with the same deck on the earlier OTA, took 6,235 against 6,239 timepoints, 24,914 against 24,971 iterations and 45.8 against 45.2 s of transient. Eight copies of that deck side by side took 57 to 74 s of transient each (64 s on average), so eight runs share this machine at about 1.4 times the time of two. In the sign-off the mismatch samples took 76 and 80 s on average (50 and 55 s in the run of 9a310b0), and the benches that the change does not reach ran longer as well (comparator 14 to 15 s against 12 to 14 s, flash 64 s against 57 s), which points to the machine rather than to the design. No bench was shortened to bring the wall time back. A second clean-clone run, of commit 5f7600e (documents and the pending list changed only), printed the same values for every row of the three configurations and took 2080 s of wall time and 14,163 CPU-s, over both the 30 minutes and the 14,000 CPU-s that the plan sets for the whole run.

Cost of one stage run
---------------------

Each step below was measured on the deck of one mismatch sample at slow, 0 C (the nominal die at code 3, 6 conversions, 611 ns), taken from a ``signoff sim`` run folder and run again with ngspice outside sign-off, with ``rusage all`` at the end of its control block. Other simulations shared the machine during most of these runs. Two runs with the same timepoints and Newton iterations then differed by up to 20 % in CPU seconds, so each step also gives instruction counts from ``valgrind --tool=callgrind`` on a 100 ns record of the same deck, which do not depend on the load. Every figure of the record stayed within the accuracy given at the end of this page.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Step
     - Before
     - After
   * - One netlist expansion: the deck no longer calls ``alterparam`` and ``reset`` for the code that its ``.param`` already sets (the trim search still resets between codes)
     - Loading the deck and the reset: 11.4 and 8.3 CPU-s in two side-by-side pairs; 27.04 G instructions. Whole record: 29,468 Newton iterations, 6,407 timepoints, 1,810 rejected.
     - Loading alone: 5.9 and 6.0 CPU-s; 14.91 G instructions, so a reset costs 12.1 G, 81 % of the first load. Whole record: the same iterations and timepoints, the same figures. The transient itself took the same instructions (33.65 G against 33.63 G for 100 ns). In three side-by-side pairs the deck with the reset still finished its transient 10 to 20 % sooner in seconds (57 against 71 s on a quiet machine), which the instruction counts do not explain.
   * - A start that Newton reaches without stepping (``benches/stage_start.inc``, see the note on the operating point without stepping)
     - Operating point: dynamic gmin stepping failed, true gmin stepping converged, 4,031 iterations, 11.7 s of analysis. 100 ns record: 56.85 G instructions after the load. Record: residue error 0.51259 mV, hold error 0.53915 mV, common mode 1.7954 mV off VCM at the strobe on average, worst 3.0151 mV at the strobe and 2.9264 mV at the residue instant.
     - Operating point: no stepping, about 190 iterations, 1.3 s of analysis. 100 ns record: 33.65 G instructions (41 % less). Whole record: 25,395 iterations, 6,377 timepoints. Record: 0.51213, 0.54004, 1.8082, 3.0120 and 2.9313 mV. At typical and fast the nominal records moved by at most 0.06 mV in the mean common mode at the strobe and 0.03 mV elsewhere.
   * - Sign-off and every bench on the project's own Magic extraction of the OTA, 239 fingers merged into 68 transistors and 8 shorted dummies dropped (``scripts/layout/extract.py``, run by ``make layout``)
     - 4,164 equations. 100 ns record with the new start: 48.56 G instructions, load included. Whole record side by side: 82.9 and 75.0 CPU-s in two pairs on the deck before the new start, 91.2 CPU-s in a third pair with it.
     - 3,309 equations. 40.35 G instructions (17 % less). Whole record: 61.7, 58.6 and 51.8 CPU-s (22 to 43 % less). Record on the deck before the new start: residue error 0.51243 mV, hold error 0.53939 mV, the common mode within 0.003 mV, every decision the same. ``ota_loop`` at slow read every figure the same within 0.001 dB and 0.001 degree.
   * - The MDAC drawn and extracted (``scripts/layout/mdac.py``): 174 fingers merged into 140 transistors, 16 dummy units dropped, 832 wiring capacitors, and no estimated wire loads. Measured on the mismatch deck of seed 1 at slow, 0 C, before on commit 26439c2 and after on commit 939b57b, and on the same deck with the MDAC's schematic put back in its netlist
     - 3,309 equations, 19,761 non-zeroes. 100 ns record: 51.91 G instructions, 17.91 G of them loading the deck. Whole record: 25,297 iterations, 6,331 timepoints; 139.4 s with 106.8 s of device load side by side with the extracted deck on a loaded machine. The schematic MDAC at commit 939b57b: 25,531 iterations, 6,356 timepoints, 141.8 s with 111.0 s of device load, side by side.
     - 3,309 equations (capacitance alone adds no node), 21,155 non-zeroes. 100 ns record: 46.66 G instructions, 18.34 G of them loading the deck, so the transient costs 28.3 G against 34.0 G. Whole record: 24,710 iterations, 6,177 timepoints; 119.4 and 125.3 s with 85.6 and 92.3 s of device load in the two side-by-side pairs. A conversion is about 12 % cheaper, nearly all of it in device evaluation, which takes about 17 % less time an iteration. No cause was found: the transistors are as many, and the wiring capacitors cost little to load.

The merged netlist sums each finger's junction areas and perimeters onto the net that the finger touches, and gives a merged device ``m`` and ``mult`` equal to its finger count, so the kit's mismatch models draw one value scaled for the whole device. Magic's own merge option keeps the first finger's junction areas for the whole device and writes no ``mult``, so it was not used. Over 80 mismatch samples of ``ota_loop`` at slow on each netlist, the merged one spread the phase margins about 1.3 times as wide (pm_unity sigma 1.01 against 0.77 degree), and the output common-mode sigma was 2.99 against 2.71 mV. No cause was found, and the kit's mismatch terms are the only place where ``mult`` enters.

The model bench now runs one more block bench (``sampling_delay``), about 25 s a corner, and ``make model-if`` converts 65 conversions on the transistors at each of three corners (about 21 minutes on three cores), outside CI.

Records and bench changes
-------------------------

A stage conversion costs the same in every record, so the records were made shorter and the bench loads lighter. No row, corner or sample count was dropped, and no tolerance was changed. Each change was measured on one bench at one corner, before and after. Other simulations shared the machine during these runs, and a single-threaded run then took up to twice as long as on an idle core, so seconds compare only between runs made side by side. Timepoints and Newton iterations do not depend on the load.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Change
     - Bench and corner
     - Before
     - After
   * - Settled start: through the operating point a bench source holds the CMFB sense node at the output common mode less the settled drop of a sense capacitor (``benches/settled_start.inc``, see the note on the settled start)
     - The 9-conversion trim record at slow, code 3, as a deck run by ngspice outside sign-off
     - First conversion 161.9 mV off VCM at the strobe and 111.0 mV at the residue instant, hold error 4.30 mV. The second still 43.8 and 60.8 mV off. 6849 timepoints.
     - First conversion 2.0 and 2.8 mV off, hold error 0.38 mV. From the second on, every held output within 0.02 mV and every residue within 0.01 mV of the conversions before the change that had settled. 6844 timepoints, so a conversion costs the same, and the records read after one warm-up conversion in place of three (four in the ramp).
   * - Mismatch record of 6 conversions: a warm-up at +0.49 V, then -0.49, +0.185, -0.185, +0.065 and -0.065 V
     - ``mismatch`` at slow (-40 C), the nominal die at code 3
     - 9 conversions from the bare operating point. Residue error 0.435 mV, hold error 0.400 mV, decisions right, common mode 2.21 mV off at the strobe and 4.67 mV at the residue instant. 6849 timepoints, 233 s side by side.
     - Residue error 0.437 mV, hold error 0.399 mV, decisions right, common mode 1.94 and 3.51 mV off. 4662 timepoints, 170 s side by side (27 % less).
   * - Ramp of 40 levels: 10 mV steps from 65 to 185 mV on each side in place of 5 mV, the 14 coarse levels kept, with the settled start
     - ``ramp`` at slow
     - 68 conversions. Residue error 0.4988 mV, offset -0.058 mV, hold error 0.338 mV, decision error 5 mV, common mode 4.197 mV at the strobe and 6.099 mV at the residue instant, power 1.548 mW. 2414 s.
     - 41 conversions. Residue error 0.4963 mV, offset -0.058 mV, hold error 0.338 mV, decision error 10 mV (the step), common mode 4.197 and 3.836 mV, power 1.548 mW. 1490 s, run at the same time on the same machine (38 % less).
   * - Next-stage load: the four top-plate switches as their main devices with behavioural gates and boost charge, fitted to the bootstrapped switch at slow, in place of four bootstrapped switches and their clock inverter (34 of 38 transistors gone)
     - ``ramp`` at slow, 68 conversions, side by side
     - Residue error 0.4988 mV, offset -0.0581 mV, hold error 0.3379 mV, decision error 5 mV, common mode 4.197 and 6.099 mV. 2163 s.
     - Residue error 0.4903 mV, offset -0.0593 mV, hold error 0.3380 mV, decision error 5 mV, common mode 4.185 and 6.151 mV, every decision the same, every residue within 15 uV and every common mode within 0.08 mV, conversion by conversion. 1986 s (8 % less).
   * - Comparator bisection of 10 steps in place of 12 (59 uV in place of 15 uV)
     - ``comparator`` at typical, 30 samples
     - Offset sigma 3.2786 mV, mean 0.5806 mV, decision time 0.60980 ns, kickback 0.52397 mV differential and 4.93461 mV common mode. 37,236 Newton iterations a sample.
     - Offset sigma 3.2789 mV, mean 0.5820 mV, decision time 0.60984 ns, kickback 0.52398 and 4.93461 mV. 34,146 iterations a sample (8 % less).
   * - KLU in place of Sparse in every stage transient, tried and not taken
     - The 9-conversion trim record at slow, code 3, as a deck, side by side
     - 6849 timepoints, 267 s.
     - 6838 timepoints, every conversion the same within 0.02 mV, and within 0.001 mV once settled. 243 s (9 % less). But in a clean-clone run with KLU the model record at typical (settled start, code 3) failed gmin and source stepping in its operating point and had run for 17 minutes in ngspice's transient operating point when the run was stopped, where Sparse converged in gmin stepping in 45 s. The stage transients keep Sparse.

The accuracy taken for each figure is 0.02 mV for the residue, offset and hold errors (2 % of the residue limit), 0.3 mV for the common mode at the residue instant (read on the edge of P2E, where it falls by about 0.27 mV a picosecond), 0.1 mV for the common mode at the strobe, the step for the decision error, which the 10 mV ramp steps bound well inside 60 mV, and identical decisions. The offset sigma of 30 samples carries a sampling error of about 0.43 mV, and each sample's offset moves by at most half a bisection step.

The outputs are shorted in p1, so the hold starts from zero in every conversion. In the settled 9-conversion record at slow the held output was 0.321 mV below +0.49 V when +0.49 V repeated and 0.400 mV above -0.49 V after the reversal, that is 0.361 mV on either side of the OTA's offset of +0.039 mV in both cases. A reversal is therefore no worse for the hold than the same full-scale level again, and full scale is the worst level. The mismatch record keeps -0.49 V after a +0.49 V warm-up, which is both. Its trim codes stay valid without a new search, because the trim search keeps its own record unchanged (three warm-up conversions from the bare operating point, then +-0.49, +-0.185 and +-0.065 V).

Read at slow after the settled start, the ramp's first read conversion (-0.49 V) meets every row: residue error 0.03 mV after the record's offset, hold error 0.31 mV, D = -1, and the common mode 1.8 mV off VCM at the strobe and 3.8 mV at the residue instant, the largest of the record there.

The lighter next-stage load was compared at slow, as above, and its constants were fitted there alone. At fast it was run once more on the nominal mismatch die (6 conversions, beside the same run with the bootstrapped load, both with KLU): the residue and hold errors moved by at most 0.009 mV and the common mode by 0.07 to 0.16 mV at the strobe and the residue instant, every decision the same. The same pair at typical gave no comparison, because the run with the bootstrapped load stuck in its operating point (see the note on the settled start).

Besides KLU, two further options were measured and not taken. Eight bisection steps in the comparator bench read the same offset sigma (3.2853 mV), but the decision-time runs take their 1 mV overdrive from the trip point, and the decision time then moved by up to 6 ps at typical and 23 ps at slow. Skipping the first Newton iteration of the operating point, or a fixed gmin ladder in place of the dynamic one, saved at most 4 s of the 17 s that each stage operating point takes, or failed to converge.

Earlier runs
------------

In the clean-clone run of commit 6816a43 on 2026-12-21, on the 8-core build machine with nothing else running, the ramp took 1258, 1285 and 1217 s at typical, slow and fast (68 conversions), the sine 1287, 1396 and 1275 s (67 conversions), the start-up 347, 356 and 315 s, the flash about 75 s, a comparator sample about 20 s, the phase generator about 40 s, and a mismatch sample 158 s (9 conversions, mean of 80). The whole ``.ci/run`` took 3593 s (59.9 minutes) of wall time against the 30 minutes of the plan, and a 68-conversion stage transient about 1250 s against the 5 CPU-minutes that the plan gives a 64-conversion one. Each long transient took 17 to 28 % longer than in the run of commit 9ab4cac (1004 s for the ramp at typical then, 47.8 minutes for the whole run); between the two runs the extracted OTA gained four tail and four sink fingers and the ramp a fourth warm-up conversion, and what each of them costs was not measured. Both stand in ``signoff/pending`` (``cpu_budget``), with the attempts in the note on the simulation time with the extracted OTA. The 80 mismatch samples of the 9-conversion record, each die at its own code, make up the largest share after the six long transients.

Outside CI: the trim search at the five processes (``make trim-processes``) took 27.4 minutes of wall time and 101 CPU-minutes, and the 40-die search (``make trim-seeds``) 117 minutes and 756 CPU-minutes, the two sharing the machine with each other and with ``make ends`` and ``make crossed``; about 2.4 minutes of CPU a code.

The clean-clone ``.ci/run`` of commit 91c500b, which adds the model bench and its planted fault, did not finish green. It took 6347 s of wall time in all, and its stage configuration ran for 5278 s before its faults stage, which took 978 s and caught all three of that configuration's faults. A mismatch sample took 270 s on average, against 158 s in the run of commit 6816a43 with the same record, and the ramp at typical and the sine at slow passed the 30-minute time-out of sign-off, while the sines at typical and fast ended at 1767 and 1793 s. The model bench, which in that commit ran its block benches and its 14-conversion transistor record one after the other, took 602, 633 and 594 s at typical, slow and fast. It now runs the record beside the block benches, as it did in the model runs before that commit, to shorten the tail of the run, where the planted fault runs it once more at each corner. The sign-off configuration now triples its time-outs (``patience = 3``), as the corner runs outside sign-off already did; that change was not run through ``.ci/run`` before it was submitted.
