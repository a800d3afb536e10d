Common mode at the strobe for the short codes of the window
===========================================================

After a full-scale sign reversal the output common mode at the strobe was still 125 to 163 mV off VCM at code 1 (about 11 ns) and 35 to 58 mV off at code 2 (about 15 ns) with the extracted OTA at the five processes, 27 C, while the hold error there already met 15 mV, so codes 1 and 2 passed the trim search. The plan holds the common mode within 15 mV at the strobe and 10 mV at the residue instant for every code in the window, and the search did not judge it.

Cause: while the hold slewed, the input pair put its whole tail current (280 uA) into one fold node, more than that node's sink took (210 uA), so the booster drove that NMOS cascode gate down and the common-mode loop lost control of one output until the slew ended.

Fix, in two parts. The folding sinks now carry 300 uA, more than the tail, so no cascode turns off while the OTA slews (see the note on the residue ring). And the trim search judges the common mode: a code passes only if the common mode is within 15 mV of VCM at every strobe and within 10 mV at every residue instant of the record, so a code too short for the common mode to recover leaves the window whatever its hold and residue errors.

The first redraw with the higher sinks also lengthened the PMOS cascodes to L 2 for gain. Its trim search (same command) broke the ss and fs windows on the common mode alone: at the strobe 20.2 and 16.4 mV at ss codes 2 and 3, 19.7 and 19.8 mV at fs, while codes 1 and 4 passed. The common mode rose through VCM after the dip at the start of the hold and overshot to about +15 mV by the strobe; the loop bench gave a common-mode phase margin of 52.6 deg at slow, against 66 deg before. The L 2 cascodes put about four times the gate capacitance on up1 and up2, where the CMFB current enters, and that pole sits in the common-mode loop only. With L 1 cascodes of the same width the margin is 63.0 deg at slow, and five conversions at code 2 read at most 11.0 mV at the strobe from the fourth conversion on (tt, ss, ff and fs, 27 C).

Runs: ``make trim-processes`` (``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27``), which prints both common-mode figures beside each code.
