Hold delay spread over process
==============================

The first redesign of the hold delay kept a ramp charged from IBIAS into MIM capacitors, and ended it with an nfet detector biased near its zero temperature coefficient point (0.95 V at typical), so that Δt no longer followed VDD. At typical it ran from 7.0 to 34.9 ns in steps of 3.94 to 4.05 ns. At 27 C and 1.8 V it ran from 8.5 to 42.8 ns at ss and from 5.7 to 28.2 ns at ff, and the trim windows were codes 2 to 6 at tt, 1 to 4 at ss and 2 to 7 at ff. At ff code 7 still passed (residue 0.28 mV), so the long end of the window was out of the range.

Cause: Δt followed the MIM corner (about 11 % either way) and the detector threshold (about 4 % either way), while the passing window in nanoseconds is nearly the same at every process. From the hold and residue errors of neighbouring codes, the hold error reached 15 mV at about 11.7 ns at tt, 10.7 ns at ss and 9.8 ns at ff, and the residue error reached 1.0 mV at about 33 ns at tt and 32 ns at ss. A delay that tracks the MIM capacitors of the load is longer exactly where the window is no longer.

Fix: the ramp is compared with a reference capacitor that the same current source charges over the clock high time, so Δt is the clock high time scaled by a ratio of MIM capacitors. To first order Δt then depends on none of the MIM corner, the bias current, a threshold voltage or VDD.

With this fix (and the two that follow it in Hold delay in the first cycle and Hold delay charge dump) code 0 gives 7.0 ns and code 7 gives 35.3 to 35.6 ns at tt, ss and ff at 27 C and 1.8 V, and the trim windows are codes 2 to 6 at all three, each with code 1 failing on hold error and code 7 on residue error.

Runs: ``signoff sim signoff/benhold.toml trim --corner typical``, ``--corner slow --at temp=27 --at vdd=1.8`` and ``--corner fast --at temp=27 --at vdd=1.8``, and the ``phase_gen`` bench at the same three settings, on the first redesign and again on the final one.
