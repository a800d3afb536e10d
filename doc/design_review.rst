Design review
=============

The plan was read against the specification and its limits by reviewers who had no part in it, working concrete cases by hand from the kit's model files. A second reading of the plan added three cases (R2-1 to R2-3). The first build was then read at the schematic level, from its netlists, the waveforms of its sign-off run, its flash bench and its mismatch samples, and the changed plan was read once more. That reading added R3-1 to R3-8. The build that closed the corners was read in turn from its netlists, the waveforms of its clean-clone sign-off run, its extracted OTA and its CPU table, which added R4-1 (now built). The plan for the whole-stage layout was read against the project at commit 316f644, and its reviewer's own runs added R5-6 and R5-7, which are built. R5-1 and R5-3 to R5-5 are built for the MDAC, the first block drawn after the OTA, and stand in ``signoff/pending`` for the blocks not drawn yet. R5-2 comes with the top cell. Two further cases reported there were checked and found wrong, so they have no row: the Cs/Cf mismatch is 0.04 % with the kit's combined models (``caps`` row), and the CMFB sense node and the gates it drives are two nets joined by a resistor. Each row gives the failing case, its severity, the fix and the test or run that covers it. Rows whose test belongs to the corner and mismatch work are listed in ``signoff/pending`` until it is built.

.. list-table::
   :header-rows: 1
   :widths: 4 38 7 27 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The trim judged decisions only at +-0.13 and +-0.12 V, so a comparator more than 5 mV off its threshold failed every code, and about 26 of 40 mismatch dice got no code.
     - high
     - A code passes on hold error at most 15 mV, residue error at most 1.0 mV, D = +-1 at +-0.185 V and D = 0 at +-0.065 V. A die with no passing code is rejected and counts as a failed sample.
     - ``tests/test_trim.py`` (a synthetic die with a 20 mV comparator offset keeps its code); ``make trim`` at tt. Other processes and the 40 seeds are pending.
   * - 2
     - A standard pfet_01v8 input pair at VCMX = 0.5 V puts the tail above VDD at ss, 1.62 V, -40 C.
     - high
     - pfet_01v8_lvt input pair at VCMX = 0.35 V, with tail and cascode VDS margin of at least 100 mV at the slow corner.
     - ``ota_loop`` prints ``headroom_mv`` at every corner.
   * - 3
     - Plain switches in 0.55 to 1.05 V are off at the slow corner (VREFP PMOS, a VCM transmission gate, Cf and hold switches), and a subthreshold Ron puts a pole in the residue loop.
     - high
     - Bootstrapped switches for input, flip, hold and output reset, lvt PMOS with body at source for VREFP, plain NMOS for VREFN and the bottom plate. D = 0 splits Cs between VREFP and VREFN, so no switch carries VCM.
     - ``switches`` bench over 0.55 to 1.05 V; the switches sit inside ``ota_loop`` and every full-stage bench.
   * - 4
     - A uniform 64-level ramp has 15.6 mV steps, so the decision-error bound overstates the error by up to 15.6 mV.
     - medium
     - Staircase with 10 mV steps from 65 to 185 mV on each side, so the bound overstates the error by at most 10 mV, inside the 60 mV budget. The steps were 5 mV until the simulation time was cut (R4-1).
     - ``ramp``; ``tests/test_measure.py`` checks the decision measurement on known thresholds in both orders.
   * - 5
     - pm_unity was taken at the 1 pF amplify load, while the hold phase drives a lighter load with less margin.
     - medium
     - beta = 1 is measured with the hold-phase load, beta = 1/2 with the amplify load, each at the corner's capacitor corner.
     - ``ota_loop`` at every corner.
   * - 6
     - The OTA speed floor was set at -40 C, where a fixed-current OTA is fastest, so the window shrank at the 27 C trim point and at ff, 85 C.
     - medium
     - Crossover of at least 60 MHz at beta 1/2 at every corner and at 27 C for each process, at least three passing codes at each process.
     - ``ota_loop`` prints the crossover at every corner; ``make trim`` prints each window. Processes other than tt are pending.
   * - 7
     - A single-pole model settles differently from the two-pole loop by 0.35 mV and leaves out injection and reference terms.
     - medium
     - The model carries the second pole and the injection and reference terms from block benches.
     - ``model`` bench at the three corners, rows ``model_agreement`` and ``model_conversion_difference`` (the largest per-conversion difference of the two residue errors, at most 0.3 mV). The model's amplify loop adds a slow tail fitted to the ``ota_step`` bench, because two poles alone missed by 0.26 mV at slow (see the note on the model's settling after a large step).
   * - 8
     - The next stage sampled on a buffered P2 that falls after the feedback opens, so OUT was open-loop when sampled.
     - medium
     - Phase p2e falls at least 0.3 ns before the Cf switch opens and is exported as P2E. The next-stage load samples on P2E and the residue is read when P2E falls.
     - ``ramp`` reads the residue at P2E; the ``phase_gen`` bench prints the lead.
   * - 9
     - The sine bench reported no residue and the start-up bench nothing at the strobe.
     - medium
     - ``sine`` prints the residue error with one fitted delay, ``startup`` prints hold and decision errors.
     - ``sine`` and ``startup`` benches.
   * - R2-1
     - The trim code is chosen at 27 C and 1.8 V but never tested at the opposite supply and temperature ends of its process. At ss, 1.98 V, 85 C the loop slows by about 14 % and the centre code can miss 1.0 mV while every row passes.
     - medium
     - A recorded make target runs the ramp for each process at its recorded code at the four supply and temperature ends, against 1.0 mV, 60 mV and 60 MHz.
     - Not built yet: comes with the corner and mismatch work, listed in ``signoff/pending``.
   * - R2-2
     - The decision-error row sees no random comparator offset, because the ramp is a nominal run. A comparator with three times the budgeted sigma passes every row.
     - medium
     - The comparator offset sigma is measured with 30 fixed seeds at every corner and held to 6 mV, its share of the budget (18 mV at three sigma), in a row of the project's configuration. The nominal ramp carries the systematic part.
     - ``comparator`` bench, row ``comparator_offset``. The mismatch samples of the whole stage showed a further cause, the spread of the output common mode, which is listed in ``signoff/pending``.
   * - R2-3
     - A comparator that decides after the dac edge, with the strobe still high, sets DHI while the DAC keeps D = 0, giving a 500 mV residue error with a valid-looking code.
     - medium
     - DHI, DLO and the DAC selects come from the same latches, preset to D = 0 in p1. A late decision moves them all together, and DHI and DLO are sampled when P2E falls.
     - ``flash`` bench late-decision case, row ``flash_late_decision``.
   * - R3-1
     - The flash threshold follows the held output's common mode. Driven at VCM through 25 ohm, the flash alone decided at 156 mV, and three of 80 slow-corner mismatch samples put the upper threshold beyond 185 mV.
     - high
     - Switched-capacitor threshold. Each threshold lands within 10 mV of +-125 mV with the input common mode anywhere in VCM +- 30 mV, at every corner.
     - ``flash`` bench at VCM and VCM +- 30 mV at the three corners, rows ``flash_threshold`` and ``flash_decisions``; row ``mismatch_decisions``.
   * - R3-2
     - A threshold pair in strong inversion cannot be built, because an nfet_01v8_lvt gate at the lower tap has at most 0.15 V of overdrive at ss, -40 C.
     - high
     - The threshold pair and its dummies are removed in favour of the switched-capacitor threshold.
     - The same flash rows, and the ``flash`` bench at the crossed corners (``make crossed``).
   * - R3-3
     - The output common mode sat up to 55 mV off VCM at the fast corner and spread with a sigma of about 15 mV under mismatch, because the CMFB error against its replica was divided by no loop gain.
     - high
     - The refresh reference of the CMFB follows the loop's own control voltage through a buffer, so the loop gain divides the mirror and replica errors. The output common mode must stay within 10 mV of VCM at the residue instant and 15 mV at the strobe, with a sigma of at most 5 mV.
     - ``ramp`` and ``sine`` print ``cm_strobe_mv`` and ``cm_residue_mv`` (rows ``cm_strobe``, ``cm_residue``, ``cm_strobe_sine``, ``cm_residue_sine``); ``mismatch`` prints the common mode at the strobe (row ``mismatch_common_mode``); ``ota_loop`` under mismatch (row ``ota_cm_offset_sigma``).
   * - R3-4
     - Each hold started with a 100 mV common-mode dip, because the outputs were forced to VCM in p1 while the CMFB sense node was reset.
     - medium
     - The outputs are shorted together in p1, and two sense capacitor pairs take turns, so the CMFB stays closed through the phase change. The folding sinks carry more than the tail current, so no cascode turns off while the hold slews, and the trim search fails every code whose common mode is more than 15 mV off VCM at a strobe or 10 mV at a residue instant of its record.
     - The common-mode rows of ``ramp`` and ``sine``, and the trim search (``make trim``), which judges both common-mode figures for every code; ``tests/test_trim.py``.
   * - R3-5
     - The mismatch bench printed the spacing of its record's levels as a decision error.
     - medium
     - The mismatch bench prints ``decisions_right`` (D = +-1 at +-0.185 V, D = 0 at +-0.065 V).
     - ``mismatch`` bench, row ``mismatch_decisions``; ``tests/test_mismatch.py``.
   * - R3-6
     - ``ota_loop`` read devices by instance name, which the extracted netlist renumbers.
     - medium
     - Headroom is taken from node voltages, and every inner net that a bench probes or breaks carries a label in the layout.
     - ``ota_loop`` in the OTA's own configuration and in the whole-stage configuration, extracted.
   * - R3-7
     - The whole CI took 27 of its 30 minutes, and a mismatch sample about 90 s against 60 s.
     - medium
     - The trim record is cut from 12 to 9 conversions (three of them warm-up, see the note on the common-mode start-up) and keeps the full-scale sign reversal and the four decision points. The mismatch samples now convert a record of 6 conversions of their own (R4-1).
     - ``doc/cpu.rst`` and the CI wall time of a clean clone.
   * - R3-8
     - The trim windows ran off the top of the range (codes 5 to 7 at ff), because the hold delay range was too short for the residue to limit it.
     - high
     - The hold delay is timed from the CLK high time by a ratio of MIM capacitors, from about 7 to 35 ns at every process, supply and temperature. With the OTA's sinks above its tail current the hold settles to 15 mV even at 7 ns, so the search judges the hold to 2 mV, and both ends of each window fall inside the range.
     - ``make trim`` prints each window against the range rules; ``make ends`` at the supply and temperature ends; ``sfdr_hold`` at fast on the ff code.
   * - R4-1
     - The clean-clone continuous-integration run of the corner build took 3787 s of wall time and 25,063 CPU-s against the 30 minutes that the specification aims at, and a 2-core machine could not finish it inside CI's 120 minutes. Half of it is the 80 mismatch samples.
     - medium
     - Records that start settled, a mismatch record of at most 6 conversions, a shorter ramp, a lighter next-stage load where it reads the same, a shorter comparator record, and the whole run within 14,000 CPU-s.
     - ``.ci/run`` prints its wall time and CPU time. The page on the simulation time gives each change before and after at one corner, and each bench's runs in the clean-clone run of commit 8cf9475, which took 5214 s and 34,548 CPU-s with every row of the specification met. That budget was not met then. With the cheaper stage run of R5-6 the clean-clone run of commit 0e59444 took 1656 s and 11,039 CPU-s, on a machine on which the unchanged block benches also ran about twice as fast.
   * - R5-1
     - Listing the stage alone would leave the fixture, the block benches and the mismatch and trim commands without their subcircuits, and the phase-margin rows would fall back to the schematic.
     - high
     - Every block stays listed with its own layout key, and the stage is added with its layout, which extracts flat.
     - ``signoff/benhold.toml`` names the layouts of the OTA, the MDAC and the three switch cells in the MDAC, each with its merged extraction. The sign-off report of the clean-clone run of commit 9a310b0 lists those extractions and layouts among its inputs, and its notes name the blocks that each bench still simulates from their schematics (bias, phase_gen, comparator, the gates and bootstrap_w1). The flash, the phase generator, the gates, the bias and the top cell are not drawn yet (``signoff/pending``).
   * - R5-3
     - The MDAC instantiated the capacitor array and 13 bootstrapped switches of one parametrised subcircuit, so their layouts would reach no stage bench, an MDAC drawn without its switches fails LVS, the decks include parents by path, and the flash's hold switches are a fourth size.
     - high
     - The MDAC is drawn whole, with the capacitor units in its own subcircuit; each bootstrapped size is its own subcircuit and cell (``bootstrap_w12``, ``bootstrap_w6``, ``bootstrap_w2``, ``bootstrap_w1``); a parent is included only when sign-off does not supply it.
     - ``tests/test_decks.py`` fails on a subcircuit defined twice or supplied by sign-off; ``signoff/mdac.toml`` runs LVS on the MDAC (161 devices, 26 ports) and on each switch cell in it; the ramp at typical is unchanged by the split (page "Block figures", section "Switches").
   * - R5-4
     - The kit's mismatch models compute the Cs/Cf sigma from device size alone, so the locked sigma row cannot see the layout; what the layout moves is the nominal ratio, and 0.67 fF more on one side (0.13 %) takes up the residue margin at slow.
     - medium
     - ``signoff/mdac.toml`` holds a project row on the extracted nominal ratio, read through the MDAC's own switches, within 0.05 % of the schematic's at every corner, and the layout script prints each side's summing-node coupling.
     - ``signoff/mdac.toml``, row ``nominal_ratio`` at typical, slow and fast (-0.008, -0.006 and -0.009 % on commit 939b57b); ``make layout`` prints the couplings (page "Block figures", section "MDAC layout").
   * - R5-5
     - The budgets did not close: about 23,900 CPU-s against 14,000, more with every block extracted, and one step held four layout scripts, the OTA rewire and a new trim search.
     - high
     - One block drawn at a time, the cost of a conversion measured before and after each, merged extraction where Magic's fingers cost time, and the trim search again as its own step after the MDAC and after the flash.
     - The page on the simulation time gives the mismatch deck at slow, 0 C before and after the MDAC was drawn: the transient of a 100 ns record took 28.3 G instructions against 34.0 G, and a whole record about 12 % less time side by side. The trim search ran again at the five processes and the 40 dice on the drawn MDAC (page "Trim"). ``.ci/run`` prints the wall time and CPU time of the clean-clone run: 1627 s and 10,660 CPU-s for commit 9a310b0, with the MDAC and the OTA extracted in every bench.
   * - R5-6
     - A stage run spent about 30 of a mismatch sample's 110 CPU-s before its transient: a second netlist expansion for a trim code that the deck already had, and an operating point whose dynamic gmin stepping failed. 8 stage runs of a clean-clone sign-off fell back to the transient operating point, which can leave a latch metastable. The extracted OTA had 231 devices where the schematic has 68.
     - medium
     - One expansion a run, a bench start that Newton reaches without stepping (``benches/stage_start.inc``), and sign-off on the project's own Magic extraction with parallel fingers merged (``scripts/layout/extract.py``).
     - ``tests/test_decks.py`` (one expansion for one code, no subcircuit defined twice); the page on the simulation time gives each step before and after on the mismatch deck at slow, 0 C, with ``rusage all`` and instruction counts; the sign-off notes of the clean-clone run list the runs that fell back (see the note on the operating point without stepping).
   * - R5-7
     - On a 69.84 MHz sine at slow the model's input delay was 177 ps against the transistors' 200 ps, and at fast 163 ps against 139 ps.
     - medium
     - The model samples at the moment the bottom-plate switch really opens, taken from a sampling-delay bench on the phase generator's own p1e edge, tracks its input without a time grid, and clocks at the testbenches' half-swing edge (see the note on the model's input network at IF).
     - ``make model-if`` converts that sine on the transistors and on the model at three corners; its results are in the datasheet.
   * - E1
     - The full ramp at ss, 1.62 V, 85 C read 1.12 mV, because the CMFB sense capacitors kept charging through their switches after the amplify loop settled.
     - high
     - Sense switches twice as wide.
     - Row ``residue_error_ss_low_supply_hot`` in ``make ends``.
