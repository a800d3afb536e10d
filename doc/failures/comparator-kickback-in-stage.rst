Comparator kickback in the stage
================================

In the first full-stage run at typical the flash thresholds sat near +157 and -157 mV instead of +-125 mV, which gave a decision error of 35 mV on the ramp, and mismatch samples at ss, 0 C missed the decisions at +-0.185 V. At the strobe the held output has no low-impedance source, because the CMFB loop crosses over near 25 MHz. The two comparators pulled the output common mode down by about 80 mV while the ladder taps, held by 1.5 pF each, moved by 15 mV. The threshold pair then worked at a different common mode from the input pair, and the threshold scales with the ratio of their gm.

Cause: the clocked dummy devices on the comparator gates were 10/0.25, a quarter of the input device, sized for a resistive source, where the kick decays before the decision. On the held output the charge must cancel in full.

Fix: dummies of 10/1.25, which give back the channel charge of the 10/1 input device and part of its gate-drain kick. With 10/1 dummies the output common-mode dip was already down to 37 mV and the taps moved by less than 1 mV, and 10/1.25 centres the threshold at typical. The upper threshold in the stage is between 125 and 130 mV at typical, 140 and 145 mV at slow and 115 and 120 mV at fast (threshold runs of 5 mV steps, schematic).

The threshold pair, its dummies and its strobe driver were later removed in favour of the switched-capacitor threshold, whose comparators fire only after the threshold capacitors float (see the notes on the flash plate common mode and the flash hold switch injection).
