Trim
====

The hold delay Δt carries a 3-bit trim, one code for each process, chosen at 27 C and 1.8 V. For each code the trim search converts a short record of 9 conversions (three warm-up conversions at +0.49 V, then +0.49, -0.49, +0.185, -0.185, +0.065 and -0.065 V), so full scale reverses sign once and each threshold is tested 60 mV outside and inside. A code passes when, at every level, the hold error at the strobe is at most 15 mV (what the flash needs, the die's offset included), the hold has settled to 2 mV (the largest distance of Vhold - Vin from its median over the record, so that the offset, the same at every level, drops out), the residue error is at most 1.0 mV, the output common mode is within 15 mV of VCM at the strobe and within 10 mV at the residue instant, and the decisions are D = +-1 at +-0.185 V and D = 0 at +-0.065 V. The code recorded is the centre of the longest passing run, rounded down. A die with no passing code is recorded as rejected.

The hold's settling and the common mode at the strobe set the short end of each window, and the residue the long end. The record has three warm-up conversions because every transient starts from the DC operating point, where the CMFB sense node has no DC path and the output common mode starts near a rail (see the note on the common-mode start-up).

The other stage benches start with the common-mode loop settled (``benches/settled_start.inc``) and read after one warm-up conversion, and the mismatch samples convert a record of their own (see the page on the simulation time). The trim search keeps the record above, start and warm-up included, so the codes below were searched on the record that the search still uses, and no new search was needed.

Windows and codes
-----------------

Runs: ``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27 -j 5`` (the command of ``make trim-processes``) on 2026-12-22, on commit fcc62ea, with the MDAC and the OTA extracted from their layouts. It took 9.3 minutes of wall time on the otherwise idle 8-core machine. The search was run again because the hold's parasitics moved with the drawn MDAC. On the schematic MDAC the windows were tt 2 to 5, ss 2 to 4, ff 2 to 6, sf 2 to 6 and fs 2 to 5, so only sf changed its code (3 in place of 4), having lost code 6 to the residue error. Before the input was shielded from the output in the layout, the same search put ff at 4 to 6 (code 5), because code 3 failed on the hold's settling (see the note on the input coupled to the held output).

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
     - 2 to 5
     - 3
     - kept
   * - fs
     - 2 to 5
     - 3
     - kept

Every window holds at least three codes, lies inside the range, and leaves a passing code on each side of the chosen one (``make windows``).

Each cell below gives the hold error, the residue error and the largest distances of the output common mode from VCM at the strobe and at the residue instant, in mV. Every code decided right at the four decision points. The hold's settling sets the short end of every window (its settling at code 1 is 2.36 to 4.43 mV; code 1 at ss and fs also fails on the common mode at the strobe), and the residue the long end. The residue error grows steadily with the code at every process. At ff the input step of the record, 20 ns after sampling, falls 1 ns before the strobe of code 3, which holds 1.52 mV against 0.17 and 0.22 mV at codes 2 and 4, and code 0 passes with 1.96 mV of settling, apart from the window.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 5.29 / 0.222 / 11.6 / 2.9, fail
     - 8.12 / 0.200 / 11.2 / 2.8, fail
     - 2.40 / 0.260 / 13.5 / 3.1
     - 5.11 / 0.221 / 13.7 / 3.0, fail
     - 4.94 / 0.228 / 9.9 / 1.6, fail
   * - 1
     - 3.13 / 0.222 / 11.0 / 2.9, fail
     - 4.52 / 0.211 / 15.4 / 2.7, fail
     - 2.62 / 0.259 / 8.8 / 3.2, fail
     - 2.46 / 0.221 / 8.4 / 3.1, fail
     - 4.63 / 0.232 / 18.5 / 2.0, fail
   * - 2
     - 0.55 / 0.227 / 9.6 / 2.0
     - 1.45 / 0.244 / 9.7 / 2.7
     - 0.17 / 0.258 / 7.7 / 3.3
     - 0.36 / 0.222 / 6.8 / 3.2
     - 1.16 / 0.250 / 12.3 / 1.7
   * - 3
     - 0.37 / 0.245 / 7.0 / 2.1
     - 0.46 / 0.340 / 5.0 / 2.8
     - 1.52 / 0.261 / 5.7 / 3.5
     - 0.40 / 0.229 / 4.9 / 3.4
     - 0.59 / 0.309 / 5.6 / 2.8
   * - 4
     - 0.23 / 0.307 / 4.0 / 3.4
     - 0.29 / 0.625 / 3.3 / 3.1
     - 0.22 / 0.288 / 4.6 / 3.8
     - 0.21 / 0.259 / 4.1 / 3.6
     - 0.27 / 0.458 / 6.1 / 2.2
   * - 5
     - 0.21 / 0.520 / 3.4 / 3.8
     - 0.21 / 1.505 / 2.8 / 3.0, fail
     - 0.23 / 0.290 / 3.9 / 4.2
     - 0.19 / 0.374 / 3.5 / 3.9
     - 0.24 / 0.947 / 5.6 / 2.5
   * - 6
     - 0.20 / 1.758 / 5.7 / 2.8, fail
     - 0.18 / 4.419 / 2.5 / 3.4, fail
     - 0.20 / 0.714 / 3.2 / 4.1
     - 0.18 / 1.156 / 3.0 / 3.7, fail
     - 0.21 / 3.184 / 5.6 / 3.8, fail
   * - 7
     - 0.20 / 5.776 / 5.3 / 5.3, fail
     - 0.18 / 10.943 / 2.5 / 6.8, fail
     - 0.21 / 3.366 / 2.5 / 3.7, fail
     - 0.18 / 4.361 / 2.5 / 3.5, fail
     - 0.20 / 8.159 / 2.6 / 7.3, fail

With the earlier OTA (tail 280 uA), at typical the held output's SFDR over the full-scale sine was 81.3 dB at code 2, 93.3 dB at code 3 and 97.4 dB at code 4 (the sine deck of ``signoff/benhold.toml`` run at each code outside CI, with the trim code set in a copy of its deck; not run again with the present OTA), so the 2 mV settling limit is not what the SFDR row needs; it places the short end of the window inside the range.

Mismatch dice
-------------

Runs: ``signoff sim benches/corners.toml trim --corner ss27 --samples 40 -j 8`` (the command of ``make trim-seeds``, seeds 1 to 40 of the sign-off mismatch rows, at 27 C and 1.8 V) on 2026-12-22 and 23, on commit fcc62ea, with the MDAC and the OTA extracted, recorded with ``scripts/trim_codes.py record``. It took 64 minutes of wall time and 434 CPU-minutes, for part of it beside the supply and temperature ends and single benches; no search reached signoff's time-out. On the schematic MDAC every die took code 3, 31 of them with a window of 2 to 4. With the drawn MDAC the hold settles a little later, so code 2 fails, on the 2 mV settling limit, at 23 of the 40 dice: 38 dice take code 3 and two take code 4, and the window of seed 22 is code 3 alone.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Code
     - Window
     - Status
   * - 1, 2, 11, 15, 16, 19, 23, 25, 27, 32, 33, 37, 38, 40
     - 3
     - 2 to 4
     - trimmed
   * - 14, 26, 30
     - 3
     - 2 to 5
     - trimmed
   * - 22
     - 3
     - 3 to 3
     - trimmed
   * - 3, 4, 5, 7, 8, 9, 10, 12, 13, 17, 18, 20, 21, 24, 28, 29, 31, 34, 35, 36
     - 3
     - 3 to 4
     - trimmed
   * - 6, 39
     - 4
     - 3 to 5
     - trimmed

All 40 dice found a code: 38 take code 3, the code of the ss process, and seeds 6 and 39 take code 4. Their windows are 2 to 4 (14 dice), 2 to 5 (3), 3 to 4 (20), 3 to 5 (2) and code 3 alone (seed 22), against 2 to 4 for the ss process without mismatch.
