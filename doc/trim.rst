Trim
====

The hold delay Δt carries a 3-bit trim, one code for each process, chosen at 27 C and 1.8 V. For each code the trim search converts a short record of 9 conversions (three warm-up conversions at +0.49 V, then +0.49, -0.49, +0.185, -0.185, +0.065 and -0.065 V), so full scale reverses sign once and each threshold is tested 60 mV outside and inside. A code passes when, at every level, the hold error at the strobe is at most 15 mV, the residue error is at most 1.0 mV, the output common mode is within 15 mV of VCM at the strobe and within 10 mV at the residue instant, and the decisions are D = +-1 at +-0.185 V and D = 0 at +-0.065 V. The code recorded is the centre of the longest passing run, rounded down. A die with no passing code is recorded as rejected.

The hold error and the common mode at the strobe set the short end of each window, and the residue the long end. The record has three warm-up conversions because every transient starts from the DC operating point, where the CMFB sense node has no DC path and the output common mode starts near a rail (see the note on the common-mode start-up).

Windows and codes
-----------------

Runs: ``make trim-processes`` (``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27``) with the OTA extracted from its layout, on 2026-12-21. The ss search was run again alone (``--corner ss27``), with the shunt option of the sign-off configuration, because its operating point failed at code 5 without it. The other four processes were searched before that option was added. The five searches took 24 minutes of wall time and 70 CPU-minutes on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Process
     - Window
     - Code
     - Range rules
   * - tt
     - 1 to 4
     - 2
     - kept
   * - ss
     - 1 to 4
     - 2
     - kept
   * - ff
     - 2 to 4
     - 3
     - kept
   * - sf
     - 1 to 6
     - 3
     - kept
   * - fs
     - 2 to 4
     - 3
     - kept

Every window holds at least three codes, lies inside the range, and leaves a passing code on each side of the chosen one (``make windows``).

Each cell below gives the hold error, the residue error and the largest distance of the output common mode from VCM at the strobe, in mV. Every code decided right at the four decision points.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 49.22 / 0.264 / 40.4, fail
     - 44.01 / 0.246 / 33.5, fail
     - 56.30 / 0.296 / 50.1, fail
     - 49.32 / 0.261 / 39.7, fail
     - 46.69 / 0.268 / 41.4, fail
   * - 1
     - 12.42 / 0.260 / 160.7
     - 6.78 / 0.261 / 163.1
     - 21.17 / 0.297 / 158.2, fail
     - 11.44 / 0.262 / 162.8
     - 20.14 / 0.271 / 125.3, fail
   * - 2
     - 0.90 / 0.281 / 49.7
     - 2.55 / 0.330 / 57.9
     - 4.73 / 0.286 / 47.1
     - 1.75 / 0.262 / 48.9
     - 1.22 / 0.355 / 35.3
   * - 3
     - 0.49 / 0.291 / 7.0
     - 0.60 / 0.394 / 9.7
     - 0.58 / 0.362 / 6.7
     - 0.31 / 0.292 / 6.7
     - 0.89 / 0.293 / 6.6
   * - 4
     - 0.20 / 0.315 / 13.1
     - 0.29 / 0.990 / 14.5
     - 0.15 / 0.217 / 13.3
     - 0.20 / 0.224 / 12.1
     - 0.75 / 0.863 / 10.7
   * - 5
     - 0.24 / 1.149 / 11.4, fail
     - 0.24 / 1.716 / 11.7, fail
     - 0.28 / 1.045 / 12.5, fail
     - 0.22 / 0.817 / 11.0
     - 0.27 / 1.460 / 8.6, fail
   * - 6
     - 0.22 / 0.251 / 8.6
     - 0.21 / 4.136 / 8.1, fail
     - 0.23 / 0.685 / 10.1
     - 0.21 / 0.215 / 8.8
     - 0.24 / 1.802 / 5.1, fail
   * - 7
     - 0.23 / 10.693 / 6.5, fail
     - 0.20 / 18.115 / 7.5, fail
     - 0.25 / 4.819 / 8.0, fail
     - 0.21 / 7.075 / 6.9, fail
     - 0.23 / 16.311 / 3.8, fail

Two faults show in this table and are not mended yet. The residue error is not monotonic in the code (code 5 fails and code 6 passes at tt and ff), because the residue rings after the DAC step with the extracted OTA, and the windows end at that ring. The common mode at the strobe is 125 to 163 mV off VCM at code 1 and 35 to 58 mV at code 2, which lie inside the windows. Both have design failure notes and rows in ``signoff/pending``.

Mismatch dice
-------------

The 40 mismatch dice of ss (``make trim-seeds``, seeds 1 to 40 of the sign-off mismatch rows, at 27 C and 1.8 V) have no codes yet. The search was started with the extracted OTA and stopped unfinished: each die takes eight runs of the record, about 10 CPU-minutes, so the 40 dice need about 7 CPU-hours on a loaded machine. The mismatch rows stand in ``signoff/pending`` until the codes are recorded.
