Common mode at the residue instant
==================================

``cm_residue_mv`` reads 11.3 to 11.5 mV in the ramp at the three corners and 12.6 and 12.2 mV in the sine at typical and fast, against the 10 mV of the OTA budget, although 0.3 ns before P2E falls the output common mode is within 0 to 4.1 mV of VCM in the ramp at typical and fast and in the sine at typical. As P2E falls, the next stage's bottom-plate switches (NMOS, W 10, at VCMX) release their charge through the next-stage capacitors into the outputs, and the common mode steps down by 12.6 to 12.8 mV at typical and 14.1 to 14.3 mV at fast within 0.1 ns. The figure is read at the middle of that edge, by which time the step is complete. The next stage has opened its bottom plates by then, so the charge it holds does not include the step.

Fix: the post-processing reads the residue and the common mode as P2E starts to fall, where it crosses 90 % of the supply, ahead of the next stage's injection. The OTA cannot answer a step of 0.1 ns, and the charge the next stage holds does not include it. With that instant ``cm_residue_mv`` reads 4.86 mV in the ramp at typical and 4.60 mV in the sine at fast (``signoff sim signoff/benhold.toml ramp --corner typical`` and ``sine --corner fast``, schematic OTA).

Runs: ``signoff sim signoff/benhold.toml ramp`` at the three corners and ``signoff sim signoff/benhold.toml sine`` at typical and fast, with the step read from the waveforms of the ramp at typical and fast and of the sine at typical.
