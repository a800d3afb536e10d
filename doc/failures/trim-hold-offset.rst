Trim hold limit and the die's offset
====================================

After the OTA's sinks were raised above its tail current the hold settled within the flash's 15 mV even at code 0 (about 7 ns), so the windows of tt, ss and fs reached the bottom of the range and the search could not see their short ends. The search's hold limit was first tightened from 15 mV to 2 mV. That placed every process window inside the range, but when the first 14 mismatch dice of ss were judged by the same rule, 9 of them had no passing code: their hold error never fell below 2.4 to 4.3 mV however long the hold, because the hold error at unity feedback carries the die's OTA offset, the same at every level (seed 3: 4.25 mV at code 7).

Fix: the search keeps the flash's 15 mV on the hold error itself, offset included, and judges the hold's settling separately: the largest distance of Vhold - Vin from its median over the record must be at most 2 mV. The offset, equal at every level, drops out. The five process windows are the same under both rules (tt 2 to 5, ss 2 to 4, ff 2 to 6, sf 2 to 5, fs 2 to 4), and the 14 dice all found codes.

Runs: ``python3 -m benhold.trim --judge`` on copies of the stored searches (``build/trim/processes`` and the first 14 dice of ``build/trim/seeds``) under each rule; ``tests/test_trim.py`` holds a die with a 10 mV offset that passes and one whose settling fails.
