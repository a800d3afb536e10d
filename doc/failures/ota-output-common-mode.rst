Output common-mode offset
=========================

The output common mode sat 62 mV high at the fast corner, because the ratio of the fixed and CMFB top currents was off.

Fix: the top currents were rebalanced. The offset is now between -10 and +21 mV across the three corners.

Runs: ``ota_loop`` bench at the three corners, while the OTA was designed.

The common-mode loop was later given gain through a tracked refresh reference, which removes this dependence on the ratio of the top currents (see the note on the common-mode reference error).
