Residue tail from the CMFB sense capacitors
===========================================

The full ramp at ss, 1.62 V, 85 C, passives high, at the ss code (3) read 1.12 mV of residue error against 1.0 mV (row ``residue_error_ss_low_supply_hot`` of ``benches/corners.toml``). The error was largest just past each threshold, at -0.135 and +0.135 V, where the residue steps 0.365 to 0.375 V from the held output, and fell to 0.2 mV at +-0.49 V, where the residue equals the held output: about 3 mV for each volt of step. Code 2, which leaves 4 ns more for the amplify phase, read 0.67 mV. The 6-conversion record of ``make ends`` had read 0.93 mV at the same end, because its largest step is 0.315 V.

Cause: the sense capacitors of the common-mode loop charge through their switches after the differential loop has settled. In p2 sense pair a (0.4 pF a side) hangs on each output through an lvt transmission gate (NMOS 1 um, PMOS 2 um) and on the sense node through a 0.5 um NMOS. For a differential step the sense node stays still, so each output carries its sense capacitor behind the resistance of those switches, which is highest at the slow process, the low supply and 85 C. The loop crosses over with the capacitor partly hidden behind that resistance and then settles the rest with the capacitor's own, slower time constant.

The ``ota_step`` bench shows it. At ss, 1.62 V, 85 C a 0.5 V step at beta 1/2 left 3.0 mV 20 ns after the step and 0.44 mV at 30 ns (0.88 and 0.06 mV at slow, -40 C). After a 0.375 V step the error decayed with a time constant of about 5 ns from 6 ns after the step on, where the crossover at beta 1/2 (77 MHz) gives about 2 ns. The error 16 ns after the step was 0.62, 1.25, 2.55 and 4.96 mV for steps of 0.05, 0.1, 0.2 and 0.375 V, so the tail is linear and not a large-signal effect. The schematic OTA shows it too (3.7 mV at 16 ns). The gain boosters are not its cause: half or a quarter of the booster capacitance, or twice the booster current, left the error 20 ns after the 0.5 V step within 17 % of its value, and with the NMOS cascode gates held at fixed voltages the tail stayed, 40 % larger. Half the sense capacitor's area, or wider sense switches, removed it.

Attempts, first on copies of the extracted OTA with only the sense capacitors and switch widths changed, then as drawn:

1. Sense capacitors of 10 um (0.2 pF) and switches four times as wide: 0.61 mV 16 ns after the 0.375 V step, and 0.35 mV on the ramp at ss, 1.62 V, 85 C. The smaller capacitors slow the common-mode loop (crossover 22 to 30 MHz against 28 to 37 MHz) and its refresh, whose error each cycle shrinks by the share of the sense node's own capacitance, so the ramp's common mode at the residue instant read 11.5 to 12.3 mV at the sign-off corners, against 10 mV.
2. Sense capacitors of 12 um and switches four times as wide: 0.34 mV at ss, 1.62 V, 85 C, but 8.9 to 9.3 mV of common mode at the residue instant at the sign-off corners (2.4 to 3.8 mV before).
3. Sense capacitors kept at 14 um, switches three times as wide: 0.34 mV at ss, 1.62 V, 85 C, 4.9 to 6.4 mV of common mode at the residue instant at the sign-off corners, and 60.0 MHz of crossover at beta 1/2 at fs, 1.98 V, 85 C, because with less resistance in front of it the capacitor loads the output at the crossover.
4. Sense capacitors kept, switches twice as wide (NMOS 2 um and PMOS 4 um at the output, 1 um at the sense node): 1.80 mV 16 ns after the 0.375 V step, 61.6 MHz of crossover at fs, 1.98 V, 85 C (68.2 MHz before).

Fix: attempt 4 is drawn (``ip/ota.sp``, ``scripts/ota_layout.py``). With the redrawn OTA extracted, the ramp at ss, 1.62 V, 85 C reads 0.37 mV, and at tt and ff at the same supply and temperature 0.33 and 0.36 mV. At the sign-off corners it reads 0.28, 0.25 and 0.30 mV (0.29, 0.57 and 0.36 mV before), with the common mode within 5.3, 3.4 and 6.4 mV of VCM at the strobe and 3.6, 4.9 and 2.7 mV at the residue instant.

Runs: ``signoff sim benches/corners.toml ota_step`` and ``ota_loop`` at ss27 with ``--at vdd=1.62 --at temp=85``, and ``ota_loop`` at typical, slow, fast and at fs27 with ``--at vdd=1.98 --at temp=85``, each deck rerun outside sign-off with its extracted OTA edited in a copy and its outputs and inner OTA nodes written every 10 ps; the ramp at ss27, tt27 and ff27 with ``--at vdd=1.62 --at temp=85`` and at the three sign-off corners, in copies of the project whose OTA schematic and extraction carried each attempt, then on the redrawn layout of this commit.
