Operating point of the stage without stepping
=============================================

Every stage testbench starts at t = 0 with CLK low, late in p2. At DC the summing nodes, the two capacitors of the hold delay and the comparator gates float, and the stage's differential loop is open because it closes only through capacitors. The bare operating point therefore has no single answer. ngspice's own Newton iteration failed on it at every corner: dynamic gmin stepping failed and true gmin stepping converged after about 4,000 iterations (11.7 s of analysis on the mismatch deck at slow, 0 C). In the clean-clone run of commit 8cf9475 the ramp at typical and 7 of the 80 mismatch samples failed every stepping method and ended in the transient fallback, which can leave a latch metastable.

The converged answers showed why no single guess served. The delay loop (ramp, comparator, ``decided``, ramp switch) settled half-way at slow, 0 C, with ``hold_raw`` at 0.87 V, crossed at typical, and with both capacitors near VDD at fast. The comparators sat on their metastable point with both gates equal, and under mismatch the OTA's offset drove the open differential loop towards the rails.

Attempts, each on the operating point of the 6-conversion mismatch deck (a 2 ns transient), counting whether ngspice needed any stepping:

1. ``.nodeset`` on every node from the converged answer at slow, 0 C. It converged in 7 iterations at slow, but the same set needed stepping at typical and fast, because the delay loop's state differs between the corners. Not taken.
2. ``.nodeset`` on the floating nodes alone (summing nodes, MDAC and flash plates, CMFB capacitor nodes) and on the latches. Stepping at slow as before. Not taken.
3. ``.ic`` on the two delay capacitors (ramp past the reference), ``.nodeset`` on the phase generator's logic at its levels and on the OTA's signal nodes at each process. It converged without stepping at the three corners, but every mismatch sample at slow still needed gmin stepping, because the open differential loop put the outputs of a sample with offset far from the guess. Not taken.
4. The same, with the outputs held at VCM and the CMFB sense node at its settled level of each process through the operating point (``.ic``, released when the transient starts), the comparator gates set 0.1 V apart with each comparator decided, and the OTA's nodes read at -40 C for ss. It converged in about 190 Newton iterations and 1.3 s of analysis at typical, slow (-40 C and 0 C) and fast, and in 15 of 16 mismatch samples (seeds 1 to 8 at 0 C and at -40 C). Seed 6 at -40 C still needed dynamic gmin stepping, which completed (675 iterations). Taken (``benches/stage_start.inc``). On the merged extraction of the OTA, with the booster outputs guessed as well, the same deck converged without stepping at the three corners and at 77 of the 80 mismatch dice (seeds 1 to 40 at 0 C and at -40 C). Seeds 14, 24 and 27 at -40 C still need dynamic gmin stepping, which completes, and so they did in the clean-clone sign-off run of commit 0e59444, where no run fell back to the transient operating point. Further guesses on those three, on the OTA's bias nodes and on the flash's decision logic and DAC selects, did not remove the stepping. They stand in ``signoff/pending`` (``stage_operating_point``).

Holding the outputs alone at VCM without the sense node left the CMFB loop with no error to act on, so its control voltage went to VDD, as in the second attempt of the note on the settled start. Holding one output alone was worse: gmin stepping failed at slow, and one mismatch sample fell back to the transient operating point.

Every mismatch record at slow, 0 C, typical and fast read the same figures within their accuracy as before (see the simulation-time page). The trim search keeps its bare operating point, because its codes were searched on that record, and the start-up bench starts from a dead supply.
