Block figures
=============

Every figure on this page is from the schematic, with junction areas and estimated wire loads, made while the blocks were designed, at the typical corner (tt, 1.8 V, 27 C) unless the text or a column says otherwise. The figures of drawn cells say that they are extracted. Each table names the run that made it. Runs at the slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners were made while the blocks were designed, with the same benches.

Switches
--------

Run: ``signoff sim signoff/benhold.toml switches --corner typical``, and the same bench at slow and fast. Ron is the largest over 0.55 to 1.05 V unless noted.

.. list-table::
   :header-rows: 1

   * - Switch
     - Device
     - typical
     - slow
     - fast
   * - input, bootstrapped, W 12
     - nfet_01v8
     - 75.4 ohm
     - 79.1 ohm
     - 79.6 ohm
   * - input Ron spread over the range
     -
     - 5.9 %
     - 9.3 %
     - 3.9 %
   * - flip, hold and reset, bootstrapped, W 6
     - nfet_01v8
     - 154 ohm
     - 165 ohm
     - 166 ohm
   * - VREFP, body at source, W 40 (at 1.05 V)
     - pfet_01v8_lvt
     - 215 ohm
     - 247 ohm
     - 202 ohm
   * - VREFN, W 9 (at 0.55 V)
     - nfet_01v8
     - 149 ohm
     - 252 ohm
     - 128 ohm
   * - bottom plate, W 20 (at 0.35 V)
     - nfet_01v8
     - 49.5 ohm
     - 59.7 ohm
     - 49.0 ohm

Every switch meets its budget at the three corners (100 ohm and 10 % for the input switches, 300 ohm for the flip and DAC switches). The input-switch spread at the slow corner is 9.3 %, close to its 10 % limit, because the main device's body sits at vss.

Each bootstrapped size in use is its own subcircuit in ``ip/bootstrap_switch.sp`` (``bootstrap_w12``, ``bootstrap_w6``, ``bootstrap_w2`` and the flash's ``bootstrap_w1``). The split left the stage unchanged: the ramp at typical on commit 10ad951 gave a residue error of 0.26829 mV, a hold error of 0.19894 mV and a common mode 6.343 and 2.691 mV off VCM at the strobe and the residue instant, against 0.26828, 0.19890, 6.341 and 2.694 mV in the clean-clone run of commit 26439c2. The boost capacitors' sides were rounded to 0.01 um, which accounts for the few microvolts.

The three sizes in the MDAC are drawn by ``scripts/layout/bootstrap.py``, each a cell of its own, with the main device in fingers of 3 um (four for W 12, two for W 6). The boost capacitor sits above the devices, its bottom plate on the switched node, and the boosted gate runs on the tracks nearest the device row, away from the signal pads. The drawn cells lose the schematic's estimated wire loads. Runs: ``signoff sim signoff/benhold.toml switches`` at each corner on commit 939b57b, which simulates the extracted cells, against ``--schematic`` on commit 5681656.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Input switch, W 12, largest Ron, extracted (schematic)
     - 78.7 (74.6) ohm
     - 84.8 (78.2) ohm
     - 72.8 (79.2) ohm
   * - Input Ron spread over 0.55 to 1.05 V, extracted (schematic)
     - 6.2 (5.4) %
     - 10.2 (8.5) %
     - 3.7 (3.6) %
   * - Flip, hold and reset, W 6, largest Ron, extracted (schematic)
     - 162 (151) ohm
     - 176 (160) ohm
     - 149 (165) ohm

About a third of the rise comes from the 3 um fingers, which fall in another model bin than one wide device, and the rest from the gate and top nets' extracted capacitance (7.7 fF on the gate of W 12 against the 2 fF once estimated), which lowers the boosted gate by about 38 mV at typical. The input-switch spread at slow, 10.2 %, is over its 10 % budget. It stands in ``signoff/pending`` (``input_switch_spread``). The residue rows judge its effect on the stage.

Phase generator
---------------

Run: ``signoff sim signoff/benhold.toml phase_gen --corner typical``, and the same bench at slow and fast. The rows ss and ff at 27 C add ``--at temp=27 --at vdd=1.8``.

The hold delay Δt is the time a ramp takes to reach a reference. One current source from the IBIAS mirror charges a 12-unit MIM reference over the CLK high time (cleared just after CLK rises) and, from the p2 edge, a ramp of a base capacitor and the binary-weighted trim units (the same MIM unit). A PMOS-pair comparator with a gain stage ends the delay when the ramp crosses the reference, so Δt is the CLK high time scaled by a capacitor ratio and hardly moves with process, supply or temperature. Note that CLK must keep its 50 % duty cycle, because Δt scales with its high time.

.. list-table::
   :header-rows: 1

   * - Run
     - Δt, codes 0 to 7 (ns)
     - least step
     - non-overlap
     - p2e lead
     - t_dec
     - power
   * - typical
     - 6.99 11.15 15.33 19.38 23.44 27.44 31.48 35.44
     - 3.96 ns
     - 1.35 ns
     - 0.65 ns
     - 1.50 ns
     - 0.175 mW
   * - slow
     - 6.84 11.02 15.19 19.26 23.33 27.32 31.37 35.34
     - 3.97 ns
     - 2.35 ns
     - 1.19 ns
     - 2.14 ns
     - 0.145 mW
   * - fast
     - 7.15 11.28 15.43 19.46 23.52 27.49 31.52 35.46
     - 3.94 ns
     - 0.92 ns
     - 0.43 ns
     - 1.21 ns
     - 0.225 mW
   * - ss, 27 C, 1.8 V
     - 7.00 11.20 15.39 19.46 23.53 27.54 31.59 35.56
     - 3.97 ns
     - 1.82 ns
     - 0.92 ns
     - 1.92 ns
     - 0.176 mW
   * - ff, 27 C, 1.8 V
     - 7.00 11.13 15.29 19.32 23.38 27.35 31.39 35.33
     - 3.94 ns
     - 1.04 ns
     - 0.48 ns
     - 1.18 ns
     - 0.175 mW

At typical, 1.62 and 1.98 V and -40 and 85 C move Δt by less than 0.5 ns. t_dec comes from the unchanged inverter-detected ramp and varies from 1.21 to 2.14 ns. The first hold after power-up equals the later ones (``delay_first_ns``).

OTA
---

Runs: ``signoff sim signoff/benhold.toml ota_loop`` (typical, slow and fast, and 20 mismatch samples at slow) and ``signoff sim signoff/benhold.toml ota_step --samples 0``, on 2026-12-23 on commit 0643b53, with the OTA extracted from ``make layout``. The loop is closed with the kit's MIM capacitors and switch devices. The bootstrapped switches are represented in this AC bench by lvt devices whose gates sit one supply above the signal, because a boost capacitor has no DC operating point. Headroom is the least VDS less the saturation voltage of a copy of each device placed in the bench at the same gate-source voltage, so the bench reads node voltages only.

The tail mirrors IBIAS 15:1, about 320 uA at typical; at 13:1 (280 uA) the stage at ss, 1.62 V, 85 C had no trim code that both settled the hold and met the residue (see the note on the trim window at the hot, low-supply end). The folding sinks carry about 360 uA against it, so no cascode turns off while the OTA slews; the top sources carry about 200 uA each, 127 uA of it fixed (L 4 for the gain) and the rest from the CMFB sources. The PMOS cascodes stay at L 1: at L 2 their gate capacitance put a pole in the CMFB path (see the note on the common mode at the short codes). The NMOS cascodes are gain-boosted, with 0.2 pF on each booster output.

The common-mode loop senses the outputs on two capacitor pairs that take turns (one in p2, one in p1, each refreshed against VCM while the other senses), so it stays closed through the phase change, and the outputs are shorted together in p1 in place of being forced to VCM. The refresh reference follows the loop's own control voltage through a two-stage unity-gain buffer, so the loop gain divides the replica and mirror errors that once set the output common mode. In p2 the sensing pair (0.4 pF a side) hangs on each output through an lvt transmission gate of 2 and 4 um and on the sense node through a 1 um NMOS. For a differential step the sense node stays still, so each output carries its sense capacitor behind the resistance of those switches, and a higher resistance leaves the capacitor charging after the loop has settled, a slow tail in the residue that is largest at ss, 1.62 V, 85 C (see the note on the residue tail from the CMFB sense capacitors). Wider switches inject more charge into the output common mode, and smaller sense capacitors slow the common-mode loop, so the capacitors stay at 0.4 pF.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - DC gain at the swing edge
     - 74.7 dB
     - 71.8 dB
     - 72.3 dB
   * - phase margin at beta 1/2, amplify load
     - 83.6 deg
     - 88.3 deg
     - 79.7 deg
   * - phase margin at beta 1, hold load
     - 79.2 deg
     - 79.6 deg
     - 76.2 deg
   * - common-mode loop phase margin, lowest of three states
     - 71.6 deg
     - 68.5 deg
     - 72.6 deg
   * - crossover at beta 1/2
     - 78.3 MHz
     - 92.3 MHz
     - 71.6 MHz
   * - crossover at beta 1
     - 157.2 MHz
     - 203.4 MHz
     - 133.8 MHz
   * - least VDS margin over saturation
     - 136 mV
     - 164 mV
     - 102 mV
   * - output common-mode offset
     - 0.65 mV
     - 0.21 mV
     - 0.92 mV
   * - 0.5 V step at beta 1/2, error 20 ns after the step
     - 0.021 mV
     - 0.076 mV
     - 0.85 mV
   * - the same, 30 ns after the step
     - 0.0014 mV
     - 0.0068 mV
     - 0.032 mV
   * - power, OTA and CMFB
     - 1.62 mW
     - 1.36 mW
     - 1.86 mW

Under mismatch at slow (20 samples) the output common-mode offset has a sigma of 3.50 mV (-7.2 to +6.6 mV), the least common-mode phase margin is 59.8 deg and the least gain at the swing edge 68.3 dB; the specification holds the gain at the nominal device, so this is not a row, but it is below the nominal bar and is recorded here.

Comparator and flash
--------------------

Runs: ``signoff sim signoff/benhold.toml flash --corner typical``, and the same at slow and fast, and ``comparator`` with 30 samples at typical and slow.

Each comparator input has a 250 fF MIM threshold capacitor. In p1 the plates sit on the ladder taps (taphi and taplo for the upper comparator, swapped for the lower one) while the gates are reset to VREFP, which gives the lvt input pair enough overdrive at ss, -40 C. At the start of the hold bootstrapped switches connect the plates to OUTP and OUTN, so the comparator sees Vout - Vth at its own common mode. The comparators are clocked only once the hold has ended, so the plates float and neither comparator kicks the held output. The flash bench drives the held output through 25 ohm and 1.2 pF with the common mode at VCM and at VCM +- 30 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - largest threshold error, both comparators, three common modes
     - 0.28 mV
     - 0.44 mV
     - 0.38 mV
   * - wrong decisions
     - 0
     - 0
     - 0
   * - late decision, DHI and selects agreeing
     - yes
     - yes
     - yes
   * - power of the flash
     - 41.6 uW
     - 32.7 uW
     - 55.4 uW
   * - comparator offset sigma referred to the held output, 30 samples
     - 3.33 mV
     - 3.25 mV
     -
   * - decision time at 1 mV
     - 0.57 to 0.59 ns
     - 0.83 to 0.89 ns
     -

With 6 mismatch samples of the flash bench at typical the thresholds moved by at most 0.14 mV between the three common modes.

Capacitor array
---------------

The bench reads the array through the MDAC's own pins and switches, in the amplify phase: the flip switches connect Cf to the outputs and the DAC switches connect the Cs halves to the references. A slow differential ramp on the outputs and then on the references drives current into the summing nodes, which sources hold, and each capacitance is that current over the slope. An AC analysis cannot be used, because the boosted gates of the flip switches float in the operating point and leave the switches off at slow. Runs: ``signoff run signoff/mdac.toml`` on commit 939b57b (the drawn array) and ``signoff sim signoff/benhold.toml caps --schematic`` on commit 707bad2.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Cf, Cs a side, schematic
     - 500.0, 500.0 fF
     - 567.0, 567.1 fF
     - 437.4, 437.5 fF
   * - Cf, Cs a side, extracted
     - 525.4, 525.4 fF
     -
     -
   * - Cs/Cf sigma over mean, 30 samples
     - 0.025 % extracted (0.034 % schematic)
     -
     - 
   * - Nominal Cs/Cf, extracted against schematic
     - -0.008 %
     - -0.006 %
     - -0.009 %

Each unit gains about 12.7 fF between its plates in the extraction, from the summing-node sheet over the bottom plates' margins, so both Cs and Cf grow by 5 % and the ratio holds.

MDAC layout
-----------

``scripts/layout/mdac.py`` draws the MDAC as one cell, 190 by 146 um: the eight unit capacitors, the thirteen bootstrapped switches, the two bottom-plate switches and the eight DAC switches. It places devices from Magic's kit generators and the switch cells of ``scripts/layout/bootstrap.py`` and writes the wiring of the P half out, then reflects it about the horizontal axis with the nets renamed, so the N half is its mirror image. It reads no schematic and routes nothing automatically.

The array is two rows of four units inside a ring of 16 dummy units, both plates of each dummy on vss. The P row reads Cf, Cs a, Cs b, Cf and the N row below it the same, so each side's Cf and Cs halves share one centroid. The two sides are not interleaved with each other, although the plan interleaves Cf and each Cs half across both sides: each summing node is one sheet over its own row, and interleaving the rows would make the two summing nodes cross, which the mirrored halves cannot draw without one of them changing layer at the crossing. A gradient along the rows moves each side's Cf and Cs alike, and one across the rows moves the two sides' capacitors, not their ratios. Each summing node is one met4 sheet over its row, which covers every gap between the units, so each unit sees the same coupling from its own summing node; with bars in place of a sheet Cs came out 0.105 fF above Cf. The summing nodes leave at the right edge on met5 toward the OTA. A vss shield runs along the axis between the rows. The bottom-plate leads run on met2 under the outer dummies to a bank of switches above the P row (below the N row): the input, flip and hold switches of each plate and the DAC pair of each Cs half sit beside their plates. The output short sits on the axis at the right edge, with the two bottom-plate switches. A vss track runs between the output and the input in the channel under the bank, because the output held there while the input moves on picked up 2.4 mV through 6 fF of coupling in the first layout (see the note on the input coupled to the held output).

After writing the GDS the script extracts the cell and prints each side's summing-node coupling. Run: ``make layout`` on commit fcc62ea.

.. list-table::
   :header-rows: 1

   * - Coupling of xp (xn alike)
     - fF
   * - to its own plates, Cf, Cs a, Cs b (beyond the MIM devices)
     - 25.381, 12.691, 12.691 (Cs less Cf +0.001)
   * - to the other side's plates
     - 0.000
   * - to its own output, outp
     - 0.046
   * - to the other output, outn
     - 0.000
   * - to everything else, vss 35.2, vcmx 3.4, p1e 0.5
     - 39.7
   * - Output outp, to everything (to the plates 15.9, to inp 0.26)
     - 45.5

The summing node carries about 40 fF to other nets, against the 5 fF once estimated, most of it along the 100 um of met5 to the bottom-plate switches at the right edge. The bank is one row 155 um wide against an array of 94 um, so about 70 um beside the array is empty, and a later pass can fold the bank to shorten that run.

.. figure:: mdac_layout.png

   Layout of the MDAC, P half above the axis.

Trim
----

The trim windows, codes and the search's run are in the trim page.
