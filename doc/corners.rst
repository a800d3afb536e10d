Corners outside sign-off
========================

Sign-off runs the stage at three corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low). Two more sets of corners are run as make targets, because they take too long for continuous integration. Their corners are defined in ``benches/corners.toml``. The crossed corners were run with every block but the OTA simulated from its schematic, and the ends with the OTA and the MDAC extracted from their layouts (capacitance only).

Crossed corners
---------------

Each block's shortest bench runs once at the crossings that the operating ranges allow: the slow process at the high supply and cold, the fast process at the low supply and hot, the skewed processes at both ends, and the slow and fast processes with their passives at the opposite corner. The stage itself runs its 9-conversion record (the ``mismatch`` bench without mismatch) at the code of its process. The capacitor bench is left out, because its deck has no supply and the Cs/Cf ratio does not depend on the capacitor corner.

Runs: ``make crossed JOBS=3`` on 2026-12-21 (``signoff sim benches/corners.toml switches phase_gen comparator flash ota_loop mismatch --samples 0 -j 3`` at the eight crossings), with the OTA of a 15:1 tail and sinks of 16 fingers and the process codes of ``doc/trim.rst``, while the mismatch-die search ran on the same machine. The mismatch bench then converted the 9-conversion trim record from the bare operating point. It now converts the 6-conversion mismatch record from a settled start, so a new ``make crossed`` judges that record. The MDAC was then simulated from its schematic, the OTA's CMFB sense switches were half their present width and tt took code 3, and the crossings have not been run since.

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
     - 79.7
     - 61.9
     - 73.6
     - 73.1
     - 70.1
     - 68.9
     - 72.0
     - 63.8
   * - PM at beta 1/2, deg (at least 60)
     - 87.3
     - 81.4
     - 86.4
     - 84.7
     - 83.9
     - 82.9
     - 78.4
     - 85.9
   * - PM at beta 1, deg (at least 45)
     - 77.0
     - 73.8
     - 75.5
     - 76.4
     - 73.5
     - 76.6
     - 66.7
     - 81.9
   * - CMFB PM, deg (at least 45)
     - 65.7
     - 67.8
     - 66.8
     - 68.9
     - 59.8
     - 62.9
     - 62.3
     - 66.0
   * - crossover at beta 1/2, MHz (at least 60)
     - 110
     - 80
     - 114
     - 86
     - 110
     - 72
     - 128
     - 67
   * - OTA headroom, mV (at least 100)
     - 189
     - 87
     - 139
     - 126
     - 152
     - 61
     - 90
     - 69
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
     - 0.19
     - 0.32
     - 0.24
     - 0.26
     - 0.27
     - 0.37
     - 0.30
     - 0.36
   * - stage record hold error, mV
     - 0.14
     - 0.40
     - 0.21
     - 0.16
     - 0.23
     - 0.54
     - 0.30
     - 0.27
   * - stage record decisions right
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - stage record CM at the strobe, mV (at most 15)
     - 3.1
     - 4.4
     - 2.2
     - 7.3
     - 3.3
     - 8.5
     - 3.4
     - 6.8
   * - stage record CM at the residue instant, mV (at most 10)
     - 4.2
     - 3.1
     - 5.3
     - 2.9
     - 4.9
     - 2.8
     - 5.2
     - 2.5
   * - stage record passes the trim rules
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - trim code
     - 3
     - 4
     - 4
     - 4
     - 3
     - 3
     - 3
     - 4

What fails at the crossed corners:

- The OTA gain at the edge of the swing is 61.9 dB at ff, 1.62 V, 85 C, 68.9 dB at fs, 1.98 V, 85 C and 63.8 dB at ff, 1.98 V, 85 C with the passives high, against 70 dB. The first two are also supply and temperature ends (below); the attempts at the gain there are in the note on the OTA gain at the hot, low-supply end.
- The least VDS margin in the OTA is 87 mV at ff, 1.62 V, 85 C, 61 mV at fs, 1.98 V, 85 C, 90 mV at ss with the passives low and 69 mV at ff with the passives high, against the 100 mV that the project row holds at the sign-off corners. The plan sets the margin at the slow corner, where it is met.

Every other figure meets its limit, and the stage record passes at every crossing (residue error at most 0.37 mV, common mode at most 8.5 mV off VCM at the strobe and 5.3 mV at the residue instant). The flash, comparator, switch and phase-generator figures are those of the earlier run with the OTA of a 13:1 tail, to the digit, because none of those benches contains the OTA. The misses stand in ``signoff/pending``.

Supply and temperature ends
---------------------------

The trim code chosen at 27 C and 1.8 V must hold at the ends of the supply and temperature range. Each process runs the 6-conversion record of the ``mismatch`` bench at its recorded code at 1.62 and 1.98 V, each at -40 and 85 C, judged as the trim search judges a code (hold error at most 15 mV and settled to 2 mV, residue error at most 1.0 mV, common mode within 15 mV of VCM at the strobe and 10 mV at the residue instant, the four decisions right). The record starts settled (``benches/stage_start.inc``), converts one warm-up conversion at +0.49 V and then full scale and the four decision points, so its largest step from the held output to the residue is 0.315 V. An input just past a threshold steps 0.375 V, so the slow process at 1.62 V, 85 C, where the amplify phase settles last, also converts the full ramp, judged by the row ``residue_error_ss_low_supply_hot`` of ``benches/corners.toml``. The OTA loop bench runs at the same ends and at 27 C, 1.8 V.

Runs: ``make ends JOBS=6`` on 2026-12-23 on the circuits and layouts of commit 0643b53 with the trim codes of commit b5c9f31 (``signoff sim benches/corners.toml mismatch ota_loop --corner tt27,ss27,ff27,sf27,fs27 --at vdd=1.62,1.98 --at temp=-40,85 --samples 0``, the ramp at ss27 with ``--at vdd=1.62 --at temp=85``, then ``ota_loop`` at the five processes alone), with the MDAC and the OTA extracted. The ramp at tt and ff at 1.62 V, 85 C ran beside it (``signoff sim benches/corners.toml ramp --corner tt27,ff27 --at vdd=1.62 --at temp=85 --samples 0``).

Each cell gives the hold error, the residue error and the common mode at the strobe and at the residue instant in mV on the 6-conversion record, its decisions, the OTA crossover at beta 1/2, the OTA gain at the edge of the swing and the least OTA VDS margin.

.. list-table::
   :header-rows: 1

   * - Process, code
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - 1.98 V, -40 C
     - 1.98 V, 85 C
   * - tt, 2
     - 0.10 / 0.23 / 3.2 / 4.6, right, 94 MHz, 72.3 dB, 146 mV
     - 1.01 / 0.27 / 3.8 / 3.0, right, 69 MHz, 61.1 dB, 112 mV
     - 0.06 / 0.21 / 2.1 / 4.4, right, 96 MHz, 79.7 dB, 168 mV
     - 0.71 / 0.23 / 3.7 / 3.1, right, 71 MHz, 72.3 dB, 130 mV
   * - ss, 3
     - 0.17 / 0.21 / 2.6 / 4.4, right, 92 MHz, 71.8 dB, 164 mV
     - 0.41 / 0.29 / 3.5 / 3.1, right, 68 MHz, 60.1 dB, 133 mV
     - 0.24 / 0.19 / 1.5 / 4.2, right, 92 MHz, 79.7 dB, 189 mV
     - 0.31 / 0.21 / 13.8 / 16.7, right, fail, 69 MHz, 71.2 dB, 153 mV
   * - ff, 4
     - 0.28 / 0.27 / 12.3 / 12.8, right, fail, 97 MHz, 72.4 dB, 123 mV
     - 0.38 / 0.30 / 9.2 / 10.9, right, fail, 70 MHz, 61.9 dB, 87 mV
     - 0.15 / 0.25 / 1.8 / 5.2, right, 100 MHz, 79.0 dB, 142 mV
     - 0.18 / 0.24 / 3.7 / 2.7, right, 72 MHz, 72.3 dB, 102 mV
   * - sf, 3
     - 0.21 / 0.23 / 2.9 / 5.0, right, 95 MHz, 73.6 dB, 139 mV
     - 0.37 / 0.24 / 3.9 / 3.4, right, 72 MHz, 63.0 dB, 107 mV
     - 0.77 / 0.21 / 1.5 / 5.0, right, 100 MHz, 79.8 dB, 163 mV
     - 0.77 / 0.23 / 3.0 / 3.1, right, 74 MHz, 73.1 dB, 126 mV
   * - fs, 3
     - 0.21 / 0.23 / 3.3 / 4.4, right, 90 MHz, 70.1 dB, 152 mV
     - 0.78 / 0.37 / 5.1 / 4.6, right, 61 MHz, 58.1 dB, 79 mV
     - 0.66 / 0.21 / 2.1 / 4.0, right, 90 MHz, 79.1 dB, 172 mV
     - 1.03 / 0.23 / 4.9 / 4.0, right, 62 MHz, 68.9 dB, 61 mV

At 27 C and 1.8 V the crossover at beta 1/2 is 78, 75, 81, 81 and 73 MHz at tt, ss, ff, sf and fs, against 60 MHz, and the gain at the swing edge 74.7, 74.5, 74.2, 75.2 and 73.4 dB.

The full ramp at 1.62 V, 85 C, each process at its code:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 2
     - ss, 3
     - ff, 4
   * - residue error, mV (at most 1.0)
     - 0.32
     - 0.37
     - 0.36
   * - hold error, mV
     - 0.81
     - 0.41
     - 0.45
   * - decision error, mV (at most 60)
     - 10
     - 10
     - 10
   * - common mode at the strobe, mV (at most 15)
     - 4.5
     - 4.2
     - 9.7
   * - common mode at the residue instant, mV (at most 10)
     - 3.5
     - 3.2
     - 10.4

On the 6-conversion record every process holds the hold, the residue and the decisions at every end, with at most 0.37 mV of residue error (fs, 1.62 V, 85 C), and the full ramp at 1.62 V, 85 C meets the residue row at tt, ss and ff with at most 0.37 mV (ss). Three records and the ramp at ff miss on the common mode of their first conversion after the warm-up: ss at 1.98 V, 85 C (16.7 mV off VCM at the residue instant), and ff at 1.62 V, -40 C (12.8 mV at the residue instant) and at 1.62 V, 85 C (10.9 mV on the record and 10.4 mV on the ramp at the residue instant). The start sets the CMFB sense node to its settled value at the process's sign-off corner, so at another supply the warm-up conversion starts up to 270 mV off VCM, and one conversion does not bring it back: every later conversion of these records lies within 5.8 mV. These stand in ``signoff/pending`` (``ends_start_common_mode``).

What fails at the ends:

- The OTA gain at the edge of the swing falls below 70 dB at 1.62 V, 85 C at every process: 61.1 dB (tt), 60.1 dB (ss), 61.9 dB (ff), 63.0 dB (sf) and 58.1 dB (fs), and at fs, 1.98 V, 85 C (68.9 dB). The three attempts at it are in the note on the OTA gain at the hot, low-supply end; none reached 70 dB.
- The least OTA VDS margin is 86.6 mV at ff and 79.5 mV at fs at 1.62 V, 85 C, and 60.8 mV at fs, 1.98 V, 85 C, against the 100 mV that the project row holds at the sign-off corners.

The crossover meets 60 MHz at every end, with 61 MHz at least (fs at 1.62 V, 85 C). These cases stand in ``signoff/pending``.
