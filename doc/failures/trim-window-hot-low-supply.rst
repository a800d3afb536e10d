Trim window at the hot, low-supply end
======================================

``make ends`` with the OTA of a 280 uA tail (13:1 from IBIAS) and folding sinks of 300 uA found the ss code, 3, outside its window at 1.62 V, 85 C: residue error 1.17 mV against 1.0 mV. fs at the same end read 0.97 mV.

Cause: at ss, 1.62 V, 85 C the OTA is too slow for both halves of the conversion at once. The hold after a sign reversal needs a long delay, and the residue needs the rest of the amplify phase; at 85 C the crossover at beta 1/2 falls from 83 to 75 MHz. No code passed there: code 2 left the hold still settling (3.63 mV against 2 mV) with a residue error of 0.67 mV, code 3 settled the hold (1.45 mV) but read 1.17 mV at the residue, and code 4 read 2.25 mV. The gain at the swing edge also falls there (61.9 dB, see the note on the OTA gain at the hot, low-supply end), but more gain alone does not mend the residue.

Attempts, each the 9-conversion trim record at ss, 1.62 V, 85 C, run from the deck that ``make ends`` wrote, with the OTA's extracted netlist changed in a copy:

1. The neighbouring codes, 2 and 4, with the OTA as drawn: 0.67 mV residue but 3.63 mV hold settling at code 2, 2.25 mV residue at code 4. Neither passes.
2. More gain at the swing edge: PMOS cascodes 1.5 times wider (and their bias diode with them), fixed and CMFB top sources twice as wide (and their mirror diode), the cascode bias resistor at l 26 in place of 38. The gain at the swing edge rose from 61.9 to 68.9 dB, but code 3 read 1.48 mV and the common mode at the strobe 16.9 mV, worse than before: the larger devices load the output and the cascode nodes.
3. More speed: tail 15:1 (about 320 uA) and folding sinks of 16 fingers (about 360 uA, still above the tail). Code 3 passed: residue 0.83 mV, hold 1.03 mV, common mode 6.5 mV at the strobe and 2.9 mV at the residue instant; fs at the same end read 0.64 mV (was 0.97 mV). The crossover at beta 1/2 rose from 75 to 82 MHz there, while the gain at the swing edge fell to 59.7 dB.

Fix: attempt 3 is drawn (``ip/ota.sp``, ``scripts/ota_layout.py``): tail 300/1 in 30 fingers, sinks 240/2 in 16 fingers each. Every trim window was searched again with it (``doc/trim.rst``), and the ends run again (``doc/corners.rst``).

Runs: the trim record from ``build/ends/extremes/spec/mismatch/ss27_temp_85.0_vdd_1.62`` and ``fs27_temp_85.0_vdd_1.62``, with signoff's ngspice start-up file, judged with ``benhold.trim.judge``; the unchanged netlist reproduced the stored 1.17 mV. The OTA variants were checked first with the ``ota_loop`` decks of the same ends.
