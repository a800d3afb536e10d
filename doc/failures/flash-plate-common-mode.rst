Flash threshold following the output common mode
=================================================

In the first switched-capacitor flash the hold switches left each plate with nothing but switch junctions once the hold ended. At the slow corner the flash bench put the upper threshold at 124.7 mV with the output common mode at VCM and at 128.2 mV with it 30 mV below VCM, and the lower threshold at 129.2 mV there (threshold_error_mv 4.2). Typical and fast stayed within 0.6 mV.

Cause: the comparator fires with its gates floating on the threshold capacitors, and its common-mode kick moves the gates and the plates behind them by about 0.2 V. The junction capacitance on a plate depends on its voltage, which differs between a plate at OUTP and one at OUTN, so part of that swing becomes a differential error that follows the output common mode. Two more inverters in the comparator clock path made it worse (130.2 mV at VCM - 30 mV), so the race between the hold switches and the clock was not the cause.

Fix: a 33 fF MIM capacitor from each plate to ground. The upper threshold now moves by less than 0.05 mV over the three common modes at slow, and 15 fF was already enough to remove the dependence.

Runs: ``signoff sim signoff/benhold.toml flash --corner slow``, and threshold searches at slow with the output common mode at VCM and VCM - 30 mV, while the flash was designed.
