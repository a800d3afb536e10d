Hold delay in the first cycle
=============================

The trim search at ff, 27 C, 1.8 V stopped at code 7 with "conversion 0: expected one strobe then one P2E fall". The strobe of the first conversion came at 106.29 ns, 0.2 ns after P2E fell, while every later conversion had its strobe 35.7 ns after p2 rose.

Cause: the operating point leaves the stage in p2 with the ramp near 1.75 V and not yet crossed, and the reference capacitor, which has no DC path, anywhere up to the supply (1.68 V in the ``phase_gen`` bench). When CLK rose, p2 was still high, so the ramp switch and the reference switch were closed together and the ramp shared its charge with the reference. The clear pulse, about 0.45 ns at typical then, was also too short to bring the reference down from 1.68 V, and left about 0.15 V in the ``phase_gen`` bench. The first reference was too high, and the ramp crossed it only when the next clear came. With codes 0 to 6 the late crossing still fell inside p2.

Fix: the ramp switch opens when CLK rises, ahead of the reference switch. The clear pulse was then lengthened (45 fF in its delay, 0.55 ns at typical and 0.38 to 0.92 ns from the fast to the slow corner) in the same change that steers the source to ground between charges (see Hold delay charge dump), so the two were not tried apart. The ``phase_gen`` bench prints the first delay after power-up (delay_first_ns), which must match the delay of its code (code 3). At typical it was 25.53 ns against 19.74 ns with the ramp switch fix alone, and 19.18 ns against 19.38 ns after the second change.

Runs: ``signoff sim signoff/benhold.toml trim --corner fast --at temp=27 --at vdd=1.8``, a rerun of its code 7 alone with the phase generator's nodes saved, and ``signoff sim signoff/benhold.toml phase_gen --corner typical``.
