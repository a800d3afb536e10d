Flash thresholds 8 mV high
==========================

The first flash placed its thresholds at about 133 mV. A slow internal strobe edge upset the dummy cancellation, and each comparator kicked the shared inputs of the other by about 5 mV.

Fix: a stronger strobe driver and a shorter dummy (L 0.25). The thresholds sit at about 127 mV behind a 25 ohm source.

Runs: ``flash`` bench at typical, while the flash was designed.

The threshold pair, its dummies and its strobe driver were later removed in favour of the switched-capacitor threshold, whose comparators fire only after the threshold capacitors float (see the notes on the flash plate common mode and the flash hold switch injection).
