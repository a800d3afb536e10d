Corners outside sign-off
========================

Sign-off runs the stage at three corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low). Two more sets of corners are run as make targets, because they take too long for continuous integration. Their corners are defined in ``benches/corners.toml``. Every figure on this page comes from the schematic of every block except the OTA, which is extracted from its layout (capacitance only).

Crossed corners
---------------

Each block's shortest bench runs once at the crossings that the operating ranges allow: the slow process at the high supply and cold, the fast process at the low supply and hot, the skewed processes at both ends, and the slow and fast processes with their passives at the opposite corner. The stage itself runs its 9-conversion record (the ``mismatch`` bench without mismatch) at the code of its process. The capacitor bench is left out, because its deck has no supply and the Cs/Cf ratio does not depend on the capacitor corner.

Runs: ``make crossed`` on 2026-12-21 (``signoff sim benches/corners.toml switches phase_gen comparator flash ota_loop mismatch --samples 0`` at the eight crossings), with the OTA whose sinks carry more than its tail current and the process codes of ``doc/trim.rst``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.98 V, -40 C
     - ff, 1.62 V, 85 C
     - sf, 1.62 V, -40 C
     - sf, 1.98 V, 85 C
     - fs, 1.62 V, -40 C
     - fs, 1.98 V, 85 C
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 85 C, passives high
   * - OTA DC gain, dB (at least 70)
     - 81.1
     - 64.2
     - 75.4
     - 74.7
     - 71.8
     - 70.4
     - 74.7
     - 65.3
   * - PM at beta 1/2, deg (at least 60)
     - 88.4
     - 82.4
     - 87.6
     - 85.6
     - 84.9
     - 83.2
     - 80.1
     - 86.4
   * - PM at beta 1, deg (at least 45)
     - 78.5
     - 74.7
     - 77.3
     - 77.6
     - 74.9
     - 76.7
     - 68.5
     - 82.3
   * - CMFB PM, deg (at least 45)
     - 68.7
     - 70.7
     - 69.5
     - 72.1
     - 63.0
     - 65.8
     - 64.7
     - 69.8
   * - crossover at beta 1/2, MHz (at least 60)
     - 99
     - 75
     - 102
     - 78
     - 100
     - 68
     - 117
     - 62
   * - OTA headroom, mV (at least 100)
     - 189
     - 87
     - 139
     - 127
     - 152
     - 57
     - 97
     - 65
   * - flash threshold error, mV (at most 10)
     - 0.46
     - 0.36
     - 1.28
     - 0.33
     - 0.25
     - 0.32
     - 0.76
     - 0.22
   * - flash wrong decisions (none)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator decision time at 1 mV, ns
     - 0.62
     - 0.60
     - 0.80
     - 0.57
     - 0.74
     - 0.64
     - 0.91
     - 0.53
   * - input switch Ron, ohm (at most 100)
     - 61
     - 95
     - 63
     - 77
     - 71
     - 84
     - 81
     - 79
   * - input switch Ron spread, % (at most 10)
     - 5.1
     - 6.0
     - 7.4
     - 4.0
     - 8.8
     - 4.7
     - 9.7
     - 3.6
   * - VREFP switch Ron, ohm (at most 300)
     - 247
     - 202
     - 270
     - 266
     - 170
     - 202
     - 247
     - 202
   * - VREFN switch Ron, ohm (at most 300)
     - 110
     - 224
     - 166
     - 128
     - 226
     - 145
     - 252
     - 128
   * - non-overlap, ns (at least 0.7)
     - 1.52
     - 1.22
     - 1.77
     - 1.16
     - 1.71
     - 1.21
     - 1.97
     - 1.09
   * - p2e lead, ns (at least 0.3)
     - 0.76
     - 0.57
     - 0.86
     - 0.56
     - 0.83
     - 0.59
     - 0.92
     - 0.54
   * - least Δt step, ns (at least 0.5)
     - 3.97
     - 3.95
     - 4.00
     - 3.99
     - 3.93
     - 4.06
     - 3.92
     - 4.10
   * - stage record residue error, mV (at most 1.0)
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - stage record hold error, mV
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - stage record decisions right
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - stage record CM at the strobe, mV (at most 15)
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - stage record CM at the residue instant, mV (at most 10)
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - trim code
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - -

What fails at the crossed corners:

- The OTA gain at the edge of the swing is 64.2 dB at ff, 1.62 V, 85 C and 65.3 dB at ff, 1.98 V, 85 C with the passives high, against 70 dB.
- The least VDS margin in the OTA is 56.8 mV at fs, 1.98 V, 85 C, 64.6 mV at ff, 1.98 V, 85 C with the passives high, 86.9 mV at ff, 1.62 V, 85 C and 97.0 mV at ss with the passives low, against the 100 mV that the project row holds at the sign-off corners. The plan sets the margin at the slow corner, where it is met.

Every other figure meets its limit; the stage record passes at every crossing, and at ss with the passives low the common mode at the strobe, 81 mV with the earlier OTA, is 4.7 mV. These cases stand in ``signoff/pending`` and have not been mended yet.

Supply and temperature ends
---------------------------

The trim code chosen at 27 C and 1.8 V must hold at the ends of the supply and temperature range. Each process runs the trim record at its recorded code at 1.62 and 1.98 V, each at -40 and 85 C, judged as the trim search judges a code (hold error at most 15 mV and settled to 2 mV, residue error at most 1.0 mV, common mode within 15 mV of VCM at the strobe and 10 mV at the residue instant, the four decisions right). The runs judged the hold to 2 mV with the offset included, the rule of the search at the time; their stored transients, and those of the crossed corners, were judged again under the present rule with the same verdicts, the hold's settling within 0.03 mV of the hold error. The OTA loop bench runs at the same ends and at 27 C, 1.8 V.

Runs: ``make ends`` on 2026-12-21 (``signoff sim benches/corners.toml mismatch ota_loop --corner tt27,ss27,ff27,sf27,fs27 --at vdd=1.62,1.98 --at temp=-40,85 --samples 0``, then ``ota_loop`` at the five processes alone, which was run as its own command because the target then stopped after the first call; the target now runs both).

Each cell gives the hold error, the residue error and the common mode at the strobe in mV, the decisions, the OTA crossover at beta 1/2 and the OTA gain at the edge of the swing.

.. list-table::
   :header-rows: 1

   * - Process, code
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - 1.98 V, -40 C
     - 1.98 V, 85 C
   * - tt, 3
     - 0.27 / 0.24 / 2.9, right, 103 MHz, 74.1 dB
     - 0.70 / 0.45 / 5.4, right, 75 MHz, 63.1 dB
     - 0.17 / 0.21 / 3.9, right, 102 MHz, 81.0 dB
     - 0.27 / 0.31 / 9.7, right, 76 MHz, 74.0 dB
   * - ss, 3
     - 0.57 / 0.56 / 2.9, right, 102 MHz, 73.4 dB
     - 1.45 / 1.17 / 8.6, right, 75 MHz, 61.9 dB, fail
     - 0.18 / 0.21 / 3.2, right, 99 MHz, 81.1 dB
     - 0.72 / 0.55 / 9.7, right, 76 MHz, 72.9 dB
   * - ff, 4
     - 0.23 / 0.26 / 3.3, right, 103 MHz, 74.4 dB
     - 0.42 / 0.39 / 4.4, right, 75 MHz, 64.2 dB
     - 0.17 / 0.24 / 3.6, right, 104 MHz, 80.5 dB
     - 0.25 / 0.32 / 9.2, right, 76 MHz, 74.0 dB
   * - sf, 3
     - 0.28 / 0.23 / 2.9, right, 102 MHz, 75.4 dB
     - 0.49 / 0.31 / 4.9, right, 77 MHz, 65.0 dB
     - 0.15 / 0.21 / 3.8, right, 103 MHz, 81.2 dB
     - 0.18 / 0.25 / 9.0, right, 78 MHz, 74.7 dB
   * - fs, 3
     - 0.31 / 0.33 / 3.2, right, 100 MHz, 71.8 dB
     - 1.34 / 0.97 / 7.8, right, 68 MHz, 60.1 dB
     - 0.21 / 0.22 / 3.9, right, 98 MHz, 80.5 dB
     - 0.85 / 0.58 / 11.8, right, 68 MHz, 70.4 dB

At 27 C and 1.8 V the crossover at beta 1/2 is 84, 83, 85, 86 and 81 MHz at tt, ss, ff, sf and fs, against 60 MHz, and the gain 76.3, 76.1, 76.0, 76.9 and 75.0 dB.

What fails at the ends:

- ss at 1.62 V, 85 C: the residue error is 1.17 mV at code 3, so the ss code leaves its window there. fs at the same end reads 0.97 mV, inside the limit by 0.03 mV. With the earlier OTA the fs code failed there (1.46 mV at code 3).
- The OTA gain at the edge of the swing falls below 70 dB at 1.62 V, 85 C at every process: 63.1 dB (tt), 61.9 dB (ss), 64.2 dB (ff), 65.0 dB (sf) and 60.1 dB (fs).
- The least OTA VDS margin is 86.9 mV at ff and 75.2 mV at fs at 1.62 V, 85 C, and 56.8 mV at fs, 1.98 V, 85 C.

The crossover meets 60 MHz at every end (68 MHz at least, fs at 85 C). These cases stand in ``signoff/pending`` and have not been mended yet.
