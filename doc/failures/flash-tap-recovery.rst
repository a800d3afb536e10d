Flash threshold low from tap recovery
=====================================

With 1.5 pF on each tap, as in the flash with a threshold pair, threshold searches at slow put the upper threshold at 123.7 mV, and with the plates started from the operating point instead of VCM at 123.4 mV.

Cause: at the start of p1 the threshold capacitors and plate capacitors take charge from the taps, and the taps also carry the threshold capacitors while they recover. With 1.5 pF and the 12 kohm that the ladder presents, the taps were still moving at p1e, and the charge pulls both taps towards the output common mode of the previous conversion, which narrows the threshold.

Fix: 0.4 pF on each tap, which gave 124.9 mV in the same search. In the levels run at slow the tap difference at p1e is within 0.04 mV of the unloaded ladder in every conversion. The testbench starts every threshold search with the plates at VCM, where the previous conversion leaves their mean, because plates starting from the operating point (about 0.6 V) moved the threshold by 0.3 mV.

Runs: threshold searches at slow while the flash was designed, and the levels run of the flash bench at slow with the tap voltages read at each p1e.
