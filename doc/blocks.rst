Block figures
=============

Every figure on this page is from the schematic, with junction areas and estimated wire loads, at the typical corner (tt, 1.8 V, 27 C) unless a column says otherwise. Each table names the run that made it. Runs at the slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C) corners were made while the blocks were designed, with the same benches.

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

Phase generator
---------------

Run: ``signoff sim signoff/benhold.toml phase_gen --corner typical``, and the same bench at slow and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - non-overlap of p1 and p2
     - 1.33 ns
     - 2.32 ns
     - 0.91 ns
   * - p1e lead over p1
     - 0.67 ns
     - 1.21 ns
     - 0.44 ns
   * - p2e lead over p2
     - 0.64 ns
     - 1.17 ns
     - 0.42 ns
   * - t_dec, strobe to dac
     - 1.50 ns
     - 2.03 ns
     - 1.52 ns
   * - power
     - 0.142 mW
     - 0.116 mW
     - 0.189 mW

The hold delay Δt for each trim code, in ns:

.. list-table::
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - typical
     - 3.38
     - 5.75
     - 8.15
     - 10.48
     - 12.84
     - 15.15
     - 17.52
     - 19.82
   * - slow
     - 4.61
     - 7.69
     - 10.75
     - 13.69
     - 16.64
     - 19.50
     - 22.41
     - 25.23
   * - fast
     - 2.81
     - 4.83
     - 6.90
     - 8.91
     - 10.97
     - 12.99
     - 15.06
     - 17.07

The steps are monotonic at the three corners. Δt grows with the supply, because the detector that ends the delay switches near VDD/2.

OTA
---

Run: ``signoff sim signoff/benhold.toml ota_loop --corner typical``, and the same bench at slow and fast. The loop is closed with the kit's MIM capacitors and switch devices. The bootstrapped switches are represented in this AC bench by lvt devices whose gates sit one supply above the signal, because a boost capacitor has no DC operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - DC gain, lower of mid-swing and the swing edge
     - 81.7 dB
     - 79.4 dB
     - 80.2 dB
   * - phase margin at beta 1/2, amplify load
     - 76.3 deg
     - 80.1 deg
     - 71.5 deg
   * - phase margin at beta 1, hold load
     - 64.6 deg
     - 69.0 deg
     - 59.3 deg
   * - CMFB phase margin
     - 74.1 deg
     - 73.7 deg
     - 74.5 deg
   * - crossover at beta 1/2
     - 105 MHz
     - 112 MHz
     - 100 MHz
   * - crossover at beta 1
     - 177 MHz
     - 204 MHz
     - 157 MHz
   * - smallest tail or cascode VDS margin
     - 137 mV
     - 163 mV
     - 104 mV
   * - power, OTA and CMFB
     - 1.02 mW
     - 0.85 mW
     - 1.18 mW

The crossover at 27 C for the ss, ff, sf and fs processes was not run yet.

Comparator and flash
--------------------

In the stage the thresholds are set by the ramp: its decision error is 5 mV at typical, 20 mV at slow and 10 mV at fast (sign-off run of 2026-12-20, ``ramp``), and threshold runs of 5 mV steps put the upper threshold between 125 and 130 mV at typical, 140 and 145 mV at slow and 115 and 120 mV at fast. The block benches drive the comparators from a resistor and a 1.2 pF load in place of the held output, which reacts differently to the kick, so their thresholds differ from the stage's.

Runs: ``comparator`` (30 samples at each corner) and ``flash`` in the sign-off run of ``.ci/run`` in a clean clone, 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - offset sigma, 30 fixed-seed samples
     - 3.43 mV
     - 3.54 mV
     - 3.41 mV
   * - decision time at 1 mV
     - 0.53 ns
     -
     -
   * - power of one comparator at 10 MHz
     - 11.8 uW
     -
     -
   * - flash threshold behind 300 ohm and 1.2 pF
     - 132 mV
     - 135 mV
     - 133 mV
   * - flash threshold behind 25 ohm and 1.2 pF
     - 156 mV
     - 157 mV
     - 157 mV
   * - late decision after the strobe, DHI and selects agreeing
     - 0.89 ns, yes
     - 1.76 ns, yes
     - 0.68 ns, yes

The flash bench decides wrongly at two of its test levels (+-0.13 V) at every corner, because its thresholds behind 25 ohm sit near 156 mV. The late-decision case bisects the input to within 30 nV of the threshold and moves the dac edge to 0.3 ns after the strobe, so that the decision comes after it. The dummy devices that cancel the kick in the stage are described in the design failure note on comparator kickback in the stage.

Capacitor array
---------------

Run: ``signoff sim signoff/benhold.toml caps --corner typical --samples 10``. Cs = Cf = 500 fF on each side, and the sigma of Cs/Cf over its mean is 0.025 % (0.04 % over 30 samples in the sign-off run), against 0.15 %.

Trim
----

Run: ``make trim`` (``signoff sim signoff/benhold.toml trim --corner typical``). Each code converts the trim record at +-0.49, +-0.185, +-0.13, +-0.12 and +-0.065 V.

.. list-table::
   :header-rows: 1

   * - Code
     - Hold error
     - Residue error
     - Decisions
     - Result
   * - 0
     - 136.1 mV
     - 0.301 mV
     - right
     - fail
   * - 1
     - 37.8 mV
     - 0.302 mV
     - right
     - fail
   * - 2
     - 57.3 mV
     - 0.302 mV
     - right
     - fail
   * - 3
     - 23.1 mV
     - 0.309 mV
     - right
     - fail
   * - 4
     - 4.7 mV
     - 0.320 mV
     - right
     - pass
   * - 5
     - 2.5 mV
     - 0.320 mV
     - right
     - pass
   * - 6
     - 0.15 mV
     - 0.319 mV
     - right
     - pass
   * - 7
     - 0.20 mV
     - 0.321 mV
     - right
     - pass

The passing window is codes 4 to 7, so code 5 is recorded for tt. The long end of the window is not reached at typical, because even code 7 leaves the residue about 27 ns to settle. The hold error at the short codes comes from the conversion whose input reverses sign from the one before, and it rings rather than decaying evenly, so code 1 reads less than code 2 (see the design failure note on the hold after a sign reversal).
