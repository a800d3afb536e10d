Input cascode in triode at the fast corner
==========================================

An input cascode left only about 0.3 V for two devices between the 0.35 V summing node plus VSG and the fold node at ff, 85 C, and its margin read -74 mV.

Fix: the input cascode was removed. The booster gain covers the loss.

Runs: ``ota_loop`` bench at the fast corner, while the OTA was designed.
