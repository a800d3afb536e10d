Delay bias mirror headroom
==========================

The first delay mirror, a pfet_01v8 of W/L 2/2, needed a VSG of 1.60 V at the slow corner and left the bias block about 20 mV.

Fix: pfet_01v8_lvt of W/L 4/1, with a VSG of 0.92 V at the slow corner.

Runs: ``phase_gen`` bench at the slow corner, while the phase generator was designed.
