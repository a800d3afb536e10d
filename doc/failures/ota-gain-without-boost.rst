OTA gain without boosting
=========================

The first folded cascode reached only 65 dB. The lvt input pair has a gm/gds of 6 to 14 at low VDS and the folding sinks have about 30 kohm of output resistance, so the NMOS side set the gain.

Fix: each NMOS cascode got a gain booster, an NMOS five-transistor amplifier fed through a PMOS level shifter. The gain is now 82 to 85 dB at mid-swing.

Runs: ``ota_loop`` bench at typical, while the OTA was designed.
