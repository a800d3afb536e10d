Common mode after a large hold step
===================================

With the first cut of the tracked-reference loop, ``cm_strobe_mv`` read 17.2 mV in the sine at fast, in the samples where the held output moves about 0.6 V away from the residue still on the next-stage capacitors. While the OTA slews, the input pair puts its whole tail current into one fold node, more than that node's sink takes, so the booster pulls that NMOS cascode gate down to about 0.7 V. When the slew ends the booster takes about 4 ns to bring the gate back, and during that time only the top sources act on that output. The common mode rose by about 60 mV and was still 18 mV high at the strobe, 13 ns after p2 rose.

Fix: the CMFB share of each top current is 43 uA instead of 35 uA, with the fixed share cut to match, which raises the loop crossover in the hold state and lets the loop take back more current. ``cm_strobe_mv`` in the sine at fast is 13.8 mV. A narrower booster pair with half the compensation brought the gate back sooner at typical but raised the fast figure to 21.9 mV, so it was not kept. The cause itself, a tail current larger than each sink, is not changed.

Runs: ``signoff sim signoff/benhold.toml sine --corner fast`` for each version, with the cascode gate read from a shorter stage run at fast while the loop was designed.
