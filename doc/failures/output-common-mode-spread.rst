Output common-mode spread under mismatch
========================================

In the mismatch samples at ss, 0 C the output common mode before the strobe ranges from 0.756 to 0.819 V, and the OTA alone shows an output common-mode offset of -38 to +14 mV (sigma 15 mV) over 10 samples at the slow corner (``ota_loop``). Because the flash compares the held output against ladder taps at 0.8 V through a threshold pair, a common mode 45 mV low moves both thresholds beyond +-185 mV. Seeds 1 and 19 at -40 C and seed 1 at 0 C, of 40 samples each at the slow corner, decide D = 0 at +0.185 V, so their trim search would reject them.

Cause: the switched-capacitor CMFB settles the output common mode to VCM plus the difference between the control voltage that the output currents need and the replica reference vcmref. That difference is not divided by any loop gain. The folding sinks (420 uA) and the tail (280 uA) are mirrored up from small reference diodes, so a 1.6 % error in either moves the current that the CMFB share must absorb by about 7 uA, about 17 mV at its gate.

Fix: the refresh reference of the CMFB now follows the loop's own control voltage through a unity-gain buffer, so the loop gain divides the mirror and replica errors and only the buffer offset remains. The OTA's output common-mode offset then has a sigma of 2.79 mV over 20 samples at the slow corner (``signoff sim signoff/benhold.toml ota_loop --corner slow --samples 20``, schematic). The flash no longer follows the common mode either, because its threshold is stored on capacitors.

Runs: ``mismatch`` in the sign-off run of 2026-12-20 and ``signoff sim signoff/benhold.toml ota_loop --corner slow --samples 10``.
