Comparator kickback turned into offset
======================================

Behind a 300 ohm source the trip point moved by 6 to 9 mV. When the tail falls, its common-mode kick on the inputs meets the unequal gm of the two pairs and becomes a differential error.

Fix: an always-on bleeder lowers the tail swing, and a clocked dummy device on each gate gives back the channel charge. The systematic offset is about 2.5 mV behind 25 to 300 ohm.

Runs: ``comparator`` bench at typical, while the comparator was designed.

The threshold pair, its dummies and its strobe driver were later removed in favour of the switched-capacitor threshold, whose comparators fire only after the threshold capacitors float (see the notes on the flash plate common mode and the flash hold switch injection).
