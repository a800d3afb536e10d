Comparator offset with the threshold pair
=========================================

With 4/0.5 input devices the offset sigma was 10 to 12 mV. The threshold pair puts the two devices of a side about 125 mV apart, so their gm differ and the sigma is about 2.8 times the VT sigma of one device, and latch devices at L 0.15 added more.

Fix: input and threshold devices of 10/1 and latch devices at L 0.2. The sigma is 3.67 mV over 30 samples at typical.

Runs: ``comparator`` bench with 30 mismatch samples at typical, while the comparator was designed.

The threshold pair, its dummies and its strobe driver were later removed in favour of the switched-capacitor threshold, whose comparators fire only after the threshold capacitors float (see the notes on the flash plate common mode and the flash hold switch injection).
