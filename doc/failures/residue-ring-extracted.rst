Residue ring with the extracted OTA
===================================

With the drawn OTA extracted into the stage, the residue rang after the DAC step. At tt, 27 C, 1.8 V, in the conversion at +0.185 V (D = +1, residue -0.13 V), the differential output read -0.1221, -0.1144, -0.1172, -0.1253, -0.1295, -0.1296, -0.1290 and -0.1292 V at 8 to 22 ns after the strobe, so about 0.5 mV of ring was left 20 ns after the DAC edge, and the residue read when P2E falls depended on where the ring stood. The trim search showed it as a residue error that was not monotonic in the code: at tt 0.32 mV at code 4, 1.15 mV at code 5 and 0.25 mV at code 6, and the same pattern at ff and sf.

Cause: the gain-boosting loops. Printing the output of the ``ota_step`` deck (a 0.5 V step at beta 1/2) every nanosecond with the extracted OTA showed a 7 % overshoot and a ring of about 10 ns period (1.4 mV at 17 ns after the step, 0.8 mV at 22 ns at typical, 2.3 mV at 21 ns at fast), where the schematic OTA settled without it. Changing only the booster compensation capacitors moved the ring: 0.1 pF rang, 0.05 pF rang more, 0.2 to 0.4 pF damped it at typical and slow, and 0.4 pF left a slow 26 mV overshoot at fast. The output common mode swung by 80 to 115 mV during the step, because the input pair put its whole 280 uA tail into one fold node whose sink took only 210 uA: that cascode turned off, its booster ran to the rail, and the ring was the booster recovering.

Fix: folding sinks of 300 uA, above the tail current, so that each cascode keeps at least 20 uA at full slew, with fixed top sources of 125 uA (L 4) and PMOS cascodes of L 2 that hold the gain the extra current would cost, and booster capacitors of 0.2 pF. The common-mode swing in the step fell to at most 18 mV (slow), and 25 ns after the step the error is 0.10 mV at typical, 0.17 mV at slow and 0.07 mV at fast. In the trim search the residue error now grows steadily with the code (at tt 0.20, 0.20, 0.21, 0.24, 0.33, 0.59 and 1.95 mV at codes 0 to 6).

Runs: ``signoff sim signoff/benhold.toml ota_step --corner typical`` (and slow, fast), with the deck's output printed every nanosecond outside CI and the booster capacitors, sink and top-source widths changed in copies of the extracted netlist; then ``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27`` with the redrawn OTA.
