Corners outside sign-off
========================

Sign-off runs the stage at three corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low). Two more sets of corners are run as make targets, because they take too long for continuous integration. Their corners are defined in ``benches/corners.toml``. Every figure on this page comes from the schematic of every block except the OTA, which is extracted from its layout (capacitance only).

Crossed corners
---------------

Each block's shortest bench runs once at the crossings that the operating ranges allow: the slow process at the high supply and cold, the fast process at the low supply and hot, the skewed processes at both ends, and the slow and fast processes with their passives at the opposite corner. The stage itself runs its 8-conversion record (the ``mismatch`` bench without mismatch) at the code of its process. The capacitor bench is left out, because its deck has no supply and the Cs/Cf ratio does not depend on the capacitor corner.

Runs: ``make crossed`` on 2026-12-21, as two calls of ``signoff sim benches/corners.toml switches phase_gen comparator flash ota_loop mismatch --samples 0``, one for the six crossings of ff, sf and fs and one for the two of ss, run after the ss code was recorded.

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
     - 85.3
     - 69.4
     - 79.7
     - 80.2
     - 76.6
     - 76.9
     - 80.5
     - 73.8
   * - PM at beta 1/2, deg (at least 60)
     - 82.0
     - 72.9
     - 80.7
     - 78.7
     - 75.3
     - 74.1
     - 68.2
     - 79.5
   * - PM at beta 1, deg (at least 45)
     - 69.6
     - 63.1
     - 68.2
     - 68.2
     - 65.1
     - 65.4
     - 57.7
     - 71.8
   * - CMFB PM, deg (at least 45)
     - 71.3
     - 72.1
     - 72.4
     - 73.7
     - 66.3
     - 67.4
     - 68.1
     - 71.1
   * - crossover at beta 1/2, MHz (at least 60)
     - 108
     - 82
     - 112
     - 86
     - 109
     - 73
     - 128
     - 66
   * - OTA headroom, mV (at least 100)
     - 191
     - 89
     - 141
     - 129
     - 153
     - 55
     - 99
     - 63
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
     - 0.23
     - 0.27
     - 0.28
     - 0.24
     - 0.42
     - 0.88
     - 0.33
     - 0.43
   * - stage record hold error, mV (at most 15)
     - 0.58
     - 3.48
     - 0.23
     - 0.61
     - 0.46
     - 2.06
     - 6.47
     - 1.63
   * - stage record decisions right
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - stage record CM at the strobe, mV
     - 22.8
     - 4.9
     - 10.9
     - 4.5
     - 8.4
     - 9.7
     - 81.3
     - 6.1
   * - trim code
     - 2
     - 3
     - 3
     - 3
     - 3
     - 3
     - 2
     - 3

What fails at the crossed corners:

- The OTA gain at the edge of the swing is 69.4 dB at ff, 1.62 V, 85 C, against 70 dB.
- The least VDS margin in the OTA is 55 mV at fs, 1.98 V, 85 C, 63 mV at ff, 1.98 V, 85 C with the passives high, 89 mV at ff, 1.62 V, 85 C and 99 mV at ss with the passives low, against the 100 mV that the project row holds at the sign-off corners. The plan sets the margin at the slow corner, where it is met.
- At ss with the passives low, the output common mode at the strobe is 81 mV off VCM after the full-scale reversal at code 2 (the fault of the short codes described in the trim page), and the hold error is 6.5 mV.

Every other figure meets its limit. These cases stand in ``signoff/pending`` and have not been mended yet.

Supply and temperature ends
---------------------------

The trim code chosen at 27 C and 1.8 V must hold at the ends of the supply and temperature range. Each process runs the trim record at its recorded code at 1.62 and 1.98 V, each at -40 and 85 C, judged as the trim search judges a code: hold error at most 15 mV, residue error at most 1.0 mV and the four decisions right. The OTA loop bench runs at the same ends and at 27 C, 1.8 V.

Runs: ``make ends`` on 2026-12-21 (``signoff sim benches/corners.toml mismatch ota_loop --corner tt27,ss27,ff27,sf27,fs27 --at vdd=1.62,1.98 --at temp=-40,85 --samples 0``, then ``ota_loop`` at the five processes alone).

Each cell gives the hold error and the residue error in mV, the decisions, and the OTA crossover at beta 1/2.

.. list-table::
   :header-rows: 1

   * - Process, code
     - 1.62 V, -40 C
     - 1.98 V, -40 C
     - 1.62 V, 85 C
     - 1.98 V, 85 C
   * - tt, 2
     - 1.85 / 0.27 / right / 112 MHz, pass
     - 1.42 / 0.25 / right / 111 MHz, pass
     - 2.37 / 0.32 / right / 82 MHz, pass
     - 1.50 / 0.31 / right / 83 MHz, pass
   * - ss, 2
     - 1.25 / 0.38 / right / 110 MHz, pass
     - 0.58 / 0.23 / right / 108 MHz, pass
     - 6.05 / 0.64 / right / 81 MHz, pass
     - 3.89 / 0.36 / right / 82 MHz, pass
   * - ff, 3
     - 0.32 / 0.30 / right / 113 MHz, pass
     - 1.08 / 0.27 / right / 114 MHz, pass
     - 3.48 / 0.27 / right / 82 MHz, pass
     - 0.99 / 0.28 / right / 83 MHz, pass
   * - sf, 3
     - 0.23 / 0.28 / right / 112 MHz, pass
     - 0.36 / 0.24 / right / 113 MHz, pass
     - 2.86 / 0.25 / right / 84 MHz, pass
     - 0.61 / 0.24 / right / 86 MHz, pass
   * - fs, 3
     - 0.46 / 0.42 / right / 109 MHz, pass
     - 0.61 / 0.29 / right / 107 MHz, pass
     - 2.49 / 1.46 / right / 73 MHz, fail
     - 2.06 / 0.88 / right / 73 MHz, pass

At 27 C and 1.8 V the crossover at beta 1/2 is 92, 90, 94, 94 and 88 MHz at tt, ss, ff, sf and fs, against 60 MHz.

What fails at the ends:

- fs at 1.62 V, 85 C: the residue error is 1.46 mV at code 3, so the fs code leaves its window there.
- The OTA gain at the edge of the swing falls below 70 dB at 1.62 V, 85 C at every process: 67.9 dB (tt), 66.5 dB (ss), 69.4 dB (ff), 69.6 dB (sf) and 65.2 dB (fs).
- The least OTA VDS margin is 89 mV at ff, 73 mV at fs and 55 mV at fs, 1.98 V, both at 85 C.

The crossover meets 60 MHz at every end (73 MHz at least, fs at 85 C). These cases stand in ``signoff/pending`` and have not been mended yet.
