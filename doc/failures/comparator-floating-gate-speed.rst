Comparator slow behind the threshold capacitors
===============================================

With its gates reset to the mid tap (0.8 V), the comparator behind the threshold capacitors decided 1 mV in 1.77 ns at the slow corner, against 1 ns, and in 1.22 ns at typical.

Cause: once the hold ends the gates float on the threshold capacitors, and when the tail falls they follow it down, from 0.80 to about 0.62 V at slow. The lvt pair, which is also the latch's path to ground, is then left with little overdrive, and the latch regenerates with a time constant near 0.3 ns.

A reset to the top ladder tap (0.9875 V) decided in 0.93 ns, but the reset charge that enters the ladder there reaches taphi and taplo unequally, and the threshold moved by -1.8 mV. A separate divider at 0.95 V decided in 1.04 ns.

Fix: the gates are reset to VREFP, which keeps the reset charge out of the ladder. The comparator bench decides 1 mV in 0.85 ns at slow and 0.57 to 0.59 ns at typical.

Runs: ``comparator`` bench at slow and typical while the flash was designed, and ``signoff sim signoff/benhold.toml comparator --corner typical --samples 10``.
