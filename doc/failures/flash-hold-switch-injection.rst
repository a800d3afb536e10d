Flash threshold from hold-switch charge
=======================================

With lvt transmission gates (NMOS 4/0.15, PMOS 8/0.35) in place of the bootstrapped hold switches, threshold searches at slow put the upper threshold at 118.8 mV with the output common mode at VCM, 117.4 mV at VCM + 30 mV and 120.0 mV at VCM - 30 mV.

Cause: the hold switch opens before the comparator fires, so the channel charge that it leaves on the floating plate reaches the gate through the threshold capacitor. A transmission gate's channel charge depends on the voltage it passes, so the plates at OUTP and OUTN take different charges, and the difference scales with the output.

Fix: the project's bootstrapped switch (w 1, cb 100 fF), whose gate drive follows the input. The same searches give 125.4 mV at all three common modes.

Runs: threshold searches at slow while the flash was designed.
