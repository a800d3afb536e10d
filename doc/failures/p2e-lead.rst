P2E lead at the fast corner
===========================

The lead of p2e over p2 was only 0.33 ns at the fast corner, too close to the 0.3 ns needed.

Fix: larger lead capacitors, 0.42 ns at the fast corner.

Runs: ``phase_gen`` bench at the fast corner, while the phase generator was designed.
