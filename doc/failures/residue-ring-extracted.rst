Residue ring with the extracted OTA
===================================

With the drawn OTA extracted into the stage, the residue rings after the DAC step. At tt, 27 C, 1.8 V, in the conversion at +0.185 V (D = +1, residue -0.13 V), the differential output reads -0.1221, -0.1144, -0.1172, -0.1253, -0.1295, -0.1296, -0.1290 and -0.1292 V at 8 to 22 ns after the strobe, so about 0.5 mV of ring is left 20 ns after the DAC edge, and the residue read when P2E falls depends on where the ring stands. The trim search shows it as a residue error that is not monotonic in the code: at tt 0.32 mV at code 4, 1.15 mV at code 5 and 0.25 mV at code 6, and the same pattern at ff and sf. With the schematic OTA and its estimated wire loads the residue error grew steadily with the code (0.28, 0.46 and 1.42 mV at codes 4 to 6 at tt).

Cause, not yet confirmed: the extracted wiring puts about 120 fF on each fold node and 179 fF on the tail, against the 5 fF that the schematic estimated, which moves the poles of the gain-boosting loops towards the main loop's crossover and leaves a slow, poorly damped doublet. The loop-gain bench does not show it, because its phase margins are taken at the main crossover.

Not fixed yet. The windows recorded with the extracted OTA end at the first code that the ring fails (code 5 at tt and ff), so every process still keeps at least three passing codes inside the range. The next step is to read the booster loops' own gain and phase in the extracted OTA (ota_step bench) and to set their compensation against the drawn parasitics.

Runs: ``signoff sim benches/corners.toml trim --corner tt27,ss27,ff27,sf27,fs27`` with the extracted OTA, and the same search with the schematic OTA before the layout was merged, with the waveforms of ``trim_4.raw`` to ``trim_6.raw`` at tt read at the conversion of +0.185 V.
