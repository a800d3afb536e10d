Common-mode loop in the sampling phase
======================================

With the outputs shorted instead of forced in p1, the common-mode loop also runs in p1, where the outputs carry little more than their own capacitance and the sense pair. With both sense pairs at 7 by 7 um the loop crossed over at 68 MHz in p1 with 32 deg of phase margin at typical, against 19 MHz and 78 deg in the amplify state. Above 30 MHz it lost phase through the PMOS cascode bias vcp, which the common-mode swing of up1 and up2 drives through the large cascode gates.

Fix: a 0.4 pF MIM capacitor holds vcp to vdd, and the pair that senses in p1 is 5 by 5 um, which lowers the loop gain in p1 alone. ``ota_loop`` now also breaks the loop in the sampling state and reports the lowest margin of the three states as ``cm_pm_deg``.

Runs: ``signoff sim signoff/benhold.toml ota_loop --corner typical``, and slow and fast, while the loop was designed.
