Trim
====

The hold delay Δt carries a 3-bit trim, one code for each process, chosen at 27 C and 1.8 V. For each code the trim search converts a short record of 9 conversions (three warm-up conversions at +0.49 V, then +0.49, -0.49, +0.185, -0.185, +0.065 and -0.065 V), so full scale reverses sign once and each threshold is tested 60 mV outside and inside. A code passes when, at every level, the hold error at the strobe is at most 15 mV (what the flash needs, the die's offset included), the hold has settled to 2 mV (the largest distance of Vhold - Vin from its median over the record, so that the offset, the same at every level, drops out), the residue error is at most 1.0 mV, the output common mode is within 15 mV of VCM at the strobe and within 10 mV at the residue instant, and the decisions are D = +-1 at +-0.185 V and D = 0 at +-0.065 V. The code recorded is the centre of the longest passing run, rounded down. A die with no passing code is recorded as rejected.

The hold's settling and the common mode at the strobe set the short end of each window, and the residue the long end. The record has three warm-up conversions because every transient starts from the DC operating point, where the CMFB sense node has no DC path and the output common mode starts near a rail (see the note on the common-mode start-up).

The other stage benches start with the common-mode loop settled (``benches/settled_start.inc``) and read after one warm-up conversion, and the mismatch samples convert a record of their own (see the page on the simulation time). The trim search keeps the record above, start and warm-up included, so the codes below were searched on the record that the search still uses, and no new search was needed.

Windows and codes
-----------------

Runs: ``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27 -j 5`` (the command of ``make trim-processes``) on 2026-12-21, with the OTA extracted from its layout after its tail was raised to 15:1 and its folding sinks to 16 fingers (see the note on the trim window at the hot, low-supply end). It took 27.4 minutes of wall time and 101 CPU-minutes, sharing the machine with the first part of the mismatch-die search. Every window was searched again with that OTA; the ones of the earlier OTA (tail 280 uA) were tt 2 to 5, ss 2 to 4, ff 2 to 6, sf 2 to 5 and fs 2 to 4, with the same codes except sf (3).

.. list-table::
   :header-rows: 1

   * - Process
     - Window
     - Code
     - Range rules
   * - tt
     - 2 to 5
     - 3
     - kept
   * - ss
     - 2 to 4
     - 3
     - kept
   * - ff
     - 2 to 6
     - 4
     - kept
   * - sf
     - 2 to 6
     - 4
     - kept
   * - fs
     - 2 to 5
     - 3
     - kept

Every window holds at least three codes, lies inside the range, and leaves a passing code on each side of the chosen one (``make windows``).

Each cell below gives the hold error (here, with no mismatch, within 0.1 mV of its settling from code 2 on, and within 0.5 mV at codes 0 and 1), the residue error and the largest distances of the output common mode from VCM at the strobe and at the residue instant, in mV. Every code decided right at the four decision points. The hold's settling sets the short end of every window (its settling at code 1 is 2.05 to 4.10 mV; code 1 at ss and fs also fails on the common mode at the strobe), and the residue the long end. The residue error grows steadily with the code at every process.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 5.48 / 0.214 / 5.8 / 3.3, fail
     - 7.97 / 0.195 / 9.5 / 3.2, fail
     - 3.06 / 0.247 / 7.4 / 3.6, fail
     - 5.04 / 0.214 / 7.7 / 3.4, fail
     - 5.42 / 0.218 / 10.9 / 3.2, fail
   * - 1
     - 2.73 / 0.214 / 11.7 / 3.3, fail
     - 4.07 / 0.204 / 15.8 / 3.1, fail
     - 2.17 / 0.248 / 9.8 / 3.7, fail
     - 2.08 / 0.214 / 9.3 / 3.5, fail
     - 4.21 / 0.223 / 18.5 / 2.1, fail
   * - 2
     - 0.41 / 0.217 / 7.1 / 3.4
     - 1.16 / 0.230 / 8.5 / 3.0
     - 0.20 / 0.247 / 7.1 / 3.8
     - 0.28 / 0.215 / 6.3 / 3.6
     - 0.95 / 0.237 / 9.1 / 3.1
   * - 3
     - 0.20 / 0.231 / 6.5 / 2.5
     - 0.41 / 0.309 / 4.2 / 3.2
     - 0.19 / 0.248 / 5.1 / 3.9
     - 0.17 / 0.219 / 4.6 / 3.8
     - 0.31 / 0.285 / 6.4 / 2.3
   * - 4
     - 0.19 / 0.279 / 3.7 / 3.8
     - 0.21 / 0.543 / 3.0 / 3.5
     - 0.20 / 0.270 / 4.2 / 4.2
     - 0.17 / 0.241 / 3.9 / 4.0
     - 0.22 / 0.408 / 3.1 / 3.7
   * - 5
     - 0.18 / 0.433 / 5.8 / 3.2
     - 0.18 / 1.273 / 2.7 / 3.7, fail
     - 0.20 / 0.262 / 3.6 / 4.7
     - 0.17 / 0.317 / 3.4 / 4.4
     - 0.20 / 0.792 / 2.9 / 4.2
   * - 6
     - 0.19 / 1.416 / 2.7 / 4.0, fail
     - 0.18 / 3.786 / 2.5 / 2.6, fail
     - 0.21 / 0.527 / 2.9 / 4.9
     - 0.17 / 0.903 / 2.9 / 4.4
     - 0.20 / 2.675 / 5.2 / 2.7, fail
   * - 7
     - 0.18 / 4.957 / 5.1 / 4.7, fail
     - 0.18 / 9.673 / 2.3 / 6.5, fail
     - 0.21 / 2.820 / 2.3 / 3.1, fail
     - 0.18 / 3.616 / 2.3 / 3.0, fail
     - 0.20 / 7.280 / 4.8 / 7.2, fail

With the earlier OTA (tail 280 uA), at typical the held output's SFDR over the full-scale sine was 81.3 dB at code 2, 93.3 dB at code 3 and 97.4 dB at code 4 (the sine deck of ``signoff/benhold.toml`` run at each code outside CI, with the trim code set in a copy of its deck; not run again with the present OTA), so the 2 mV settling limit is not what the SFDR row needs; it places the short end of the window inside the range.

Mismatch dice
-------------

Runs: ``signoff sim benches/corners.toml trim --corner ss27 --samples 40 -j 8`` (the command of ``make trim-seeds``, seeds 1 to 40 of the sign-off mismatch rows, at 27 C and 1.8 V) on 2026-12-21, with the OTA of a 15:1 tail and sinks of 16 fingers, recorded with ``scripts/trim_codes.py record``. It took 117 minutes of wall time and 756 CPU-minutes, sharing the machine with the five process searches, the supply and temperature ends and the crossed corners; no search reached signoff's time-out. With the earlier OTA (tail 280 uA) 31 dice took code 3, 8 code 2 and one code 4.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Code
     - Window
     - Status
   * - 1, 3, 4, 5, 7, 8, 10, 11, 12, 13, 14, 16, 17, 18, 19, 20, 22, 23, 24, 25, 27, 28, 31, 32, 33, 34, 35, 36, 37, 38, 40
     - 3
     - 2 to 4
     - trimmed
   * - 2, 6, 9, 15, 26, 30, 39
     - 3
     - 2 to 5
     - trimmed
   * - 21, 29
     - 3
     - 3 to 4
     - trimmed

All 40 dice found a code, every one of them code 3, the code of the ss process. Their windows are 2 to 4 (31 dice), 2 to 5 (7) and 3 to 4 (2), against 2 to 4 for the ss process without mismatch.
