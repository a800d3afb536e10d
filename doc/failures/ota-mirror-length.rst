Mirror error with short lvt devices
===================================

Bias mirrors of L = 0.5 um lvt devices were up to 45 % off.

Fix: the reference and bias mirrors use L = 1 um.

Runs: ``ota_loop`` bench, while the OTA was designed.
