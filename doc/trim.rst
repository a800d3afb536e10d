Trim
====

The hold delay Δt carries a 3-bit trim, one code for each process, chosen at 27 C and 1.8 V. For each code the trim search converts a short record of 9 conversions (three warm-up conversions at +0.49 V, then +0.49, -0.49, +0.185, -0.185, +0.065 and -0.065 V), so full scale reverses sign once and each threshold is tested 60 mV outside and inside. A code passes when, at every level, the hold error at the strobe is at most 15 mV (what the flash needs, the die's offset included), the hold has settled to 2 mV (the largest distance of Vhold - Vin from its median over the record, so that the offset, the same at every level, drops out), the residue error is at most 1.0 mV, the output common mode is within 15 mV of VCM at the strobe and within 10 mV at the residue instant, and the decisions are D = +-1 at +-0.185 V and D = 0 at +-0.065 V. The code recorded is the centre of the longest passing run, rounded down. A die with no passing code is recorded as rejected.

The hold's settling and the common mode at the strobe set the short end of each window, and the residue the long end. The record has three warm-up conversions because every transient starts from the DC operating point, where the CMFB sense node has no DC path and the output common mode starts near a rail (see the note on the common-mode start-up).

The other stage benches start with the common-mode loop settled (``benches/settled_start.inc``) and read after one warm-up conversion, and the mismatch samples convert a record of their own (see the page on the simulation time). The trim search keeps the record above, start and warm-up included, so the codes below were searched on the record that the search still uses, and no new search was needed.

Windows and codes
-----------------

Runs: ``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27 -j 5`` (the command of ``make trim-processes``) on 2026-12-23, on commit 0643b53, with the MDAC and the OTA extracted from their layouts.

.. list-table::
   :header-rows: 1

   * - Process
     - Window
     - Code
     - Range rules
   * - tt
     - 0 to 5
     - 2
     - the window reaches code 0, the end of the range
   * - ss
     - 1 to 5
     - 3
     - kept
   * - ff
     - 2 to 6
     - 4
     - kept
   * - sf
     - 1 to 6
     - 3
     - kept
   * - fs
     - 2 to 5
     - 3
     - kept

Every window holds at least three codes and leaves a passing code on each side of the chosen one (``make windows``). The tt window breaks the rule that a window lies inside the range: at tt, 27 C, 1.8 V even code 0 (7 ns) settles the hold to 0.36 mV, so the search cannot see where the window ends below, and the centre it picks may lie higher than the window's true centre. This stands in ``signoff/pending`` (``trim_window_range``).

Each cell below gives the hold error, the residue error and the largest distances of the output common mode from VCM at the strobe and at the residue instant, in mV. Every code decided right at the four decision points. The hold's settling (the 2 mV limit) sets the short end of every window but sf's, where code 0 fails on the common mode at the strobe (15.2 mV), and the residue the long end. The settling is not monotonic in the code at the shortest codes: at tt and fs code 0 settles to 0.36 and 0.98 mV and code 1 to 1.85 and 2.19 mV, so code 0 passes at fs apart from the window. At ff the input step of the record, 20 ns after sampling, falls 1 ns before the strobe of code 3, which holds 1.58 mV against 0.12 and 0.20 mV at codes 2 and 4.

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss
     - ff
     - sf
     - fs
   * - 0
     - 0.48 / 0.225 / 13.2 / 4.0
     - 3.07 / 0.199 / 12.1 / 3.8, fail
     - 2.40 / 0.264 / 14.6 / 3.4, fail
     - 0.43 / 0.224 / 15.2 / 4.3, fail
     - 1.12 / 0.229 / 11.4 / 3.8
   * - 1
     - 1.95 / 0.224 / 3.9 / 4.1
     - 1.94 / 0.199 / 4.5 / 3.7
     - 2.42 / 0.264 / 5.9 / 3.5, fail
     - 1.71 / 0.223 / 3.0 / 4.4
     - 2.34 / 0.228 / 5.4 / 3.7, fail
   * - 2
     - 0.24 / 0.224 / 4.2 / 4.2
     - 0.52 / 0.201 / 3.8 / 3.7
     - 0.12 / 0.261 / 6.7 / 3.6
     - 0.20 / 0.223 / 3.9 / 4.5
     - 0.51 / 0.230 / 4.7 / 3.7
   * - 3
     - 0.47 / 0.229 / 3.5 / 4.3
     - 0.18 / 0.210 / 3.0 / 3.8
     - 1.58 / 0.264 / 6.1 / 3.8
     - 0.54 / 0.224 / 3.4 / 4.7
     - 0.53 / 0.237 / 3.6 / 3.9
   * - 4
     - 0.20 / 0.227 / 2.9 / 4.6
     - 0.19 / 0.252 / 2.4 / 4.0
     - 0.20 / 0.277 / 5.6 / 4.0
     - 0.18 / 0.226 / 2.9 / 4.9
     - 0.20 / 0.225 / 2.9 / 4.1
   * - 5
     - 0.20 / 0.264 / 2.4 / 4.9
     - 0.18 / 0.580 / 2.1 / 4.2
     - 0.23 / 0.196 / 5.1 / 4.4
     - 0.19 / 0.237 / 2.3 / 5.2
     - 0.23 / 0.377 / 2.4 / 4.4
   * - 6
     - 0.19 / 1.029 / 1.9 / 4.8, fail
     - 0.18 / 2.101 / 1.7 / 3.7, fail
     - 0.21 / 0.524 / 4.7 / 4.6
     - 0.18 / 0.739 / 2.0 / 5.3
     - 0.20 / 1.615 / 1.8 / 4.2, fail
   * - 7
     - 0.19 / 3.177 / 1.6 / 3.6, fail
     - 0.18 / 6.564 / 1.5 / 2.9, fail
     - 0.21 / 2.422 / 4.2 / 3.7, fail
     - 0.18 / 2.621 / 1.8 / 4.4, fail
     - 0.20 / 4.009 / 1.6 / 2.7, fail

With the earlier OTA (tail 280 uA), at typical the held output's SFDR over the full-scale sine was 81.3 dB at code 2, 93.3 dB at code 3 and 97.4 dB at code 4 (the sine deck of ``signoff/benhold.toml`` run at each code outside CI, with the trim code set in a copy of its deck; not run again with the present OTA), so the 2 mV settling limit is not what the SFDR row needs; it places the short end of the window inside the range.

Mismatch dice
-------------

Runs: ``signoff sim benches/corners.toml trim --corner ss27 --samples 40 -j 7`` (the command of ``make trim-seeds``, seeds 1 to 40 of the sign-off mismatch rows, at 27 C and 1.8 V) on 2026-12-23, on commit 0643b53, with the MDAC and the OTA extracted, recorded with ``scripts/trim_codes.py record``. It took 53 minutes of wall time on the otherwise idle 8-core machine; no search reached signoff's time-out.

.. list-table::
   :header-rows: 1

   * - Seeds
     - Code
     - Window
     - Status
   * - 1, 10, 11, 12, 14, 15, 19, 20, 23, 25, 27, 28, 30, 32, 33, 37, 38, 40
     - 3
     - 1 to 5
     - trimmed
   * - 2, 9, 16, 36
     - 3
     - 2 to 5
     - trimmed
   * - 3, 22, 31, 35
     - 3
     - 3 to 4
     - trimmed
   * - 6, 26, 39
     - 4
     - 2 to 6
     - trimmed
   * - 4, 5, 7, 8, 13, 17, 18, 21, 24, 29, 34
     - 4
     - 3 to 5
     - trimmed

All 40 dice found a code: 26 take code 3, the code of the ss process, and 14 take code 4. Their windows are 1 to 5 (18 dice), 2 to 5 (4), 3 to 4 (4), 2 to 6 (3) and 3 to 5 (11), against 1 to 5 for the ss process without mismatch.
