Common mode at the residue instant
==================================

``cm_residue_mv`` reads 11.4 mV in the ramp at typical and 12.2 mV in the sine at fast, against the 10 mV of the OTA budget, although the output common mode 0.3 ns before P2E falls is within 1.3 to 2.8 mV of VCM over the ramp at typical. As P2E falls, the next stage's bottom-plate switches (NMOS, W 10, at VCMX) release their charge through the next-stage capacitors into the outputs, and the common mode steps down by about 13 mV within 0.1 ns. The figure is read at the middle of that edge, by which time the step is complete. The next stage has opened its bottom plates by then, so the charge it holds does not include the step.

Not fixed. The OTA cannot answer a step of 0.1 ns. Reading the common mode just before P2E falls, or a dummy on the next stage's bottom-plate switch, would remove it, and neither is part of the OTA.

Runs: ``signoff sim signoff/benhold.toml ramp --corner typical`` and ``signoff sim signoff/benhold.toml sine --corner fast``, with the step read from their waveforms.
