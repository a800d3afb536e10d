Common mode at the strobe for the short codes of the window
===========================================================

After a full-scale sign reversal the output common mode at the strobe is still 125 to 163 mV off VCM at code 1 (about 11 ns) and 35 to 58 mV off at code 2 (about 15 ns) with the extracted OTA at the five processes, 27 C, while the hold error there already meets 15 mV, so codes 1 and 2 pass the trim search. Code 1 is inside the passing window at tt, ss and sf, code 2 at every process, and the tt and ss codes are 2. From code 3 on the common mode is within 13.3 mV of VCM. With the schematic OTA the figures were 92 to 140 mV at code 1 and 9 to 29 mV at code 2. The plan holds the common mode within 15 mV at the strobe for every code in the window.

Cause: while the hold slews, the input pair puts its whole tail current (280 uA) into one fold node, more than that node's sink takes (210 uA), so the booster drives that NMOS cascode gate down and the common-mode loop loses control of one output until the slew ends (see the note on the common mode after a large hold step). The CMFB share of the top current was raised once, which brought the sine at fast to 13.8 mV but does not cover the trim record's full-scale reversal at the short codes.

Not fixed yet. The next step is folding sinks that carry more than the tail current, so that no cascode turns off while the OTA slews. The case stands in ``signoff/pending``.

Runs: ``make trim-processes`` (``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27``), which prints the common mode at the strobe beside each code.
