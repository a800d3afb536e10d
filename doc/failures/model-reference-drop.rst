Model and the reference drop of the flash ladder
================================================

The first model took Vref as exactly 0.5 V. At typical it missed the transistors by 0.16 to 0.22 mV on every conversion with D = +-1 and by no more than 0.01 mV where D = 0, with the sign of D. The flash ladder draws about 9.8 uA from VREFP to VREFN through the 10 ohm source impedance of each reference, so the difference that the DAC switches apply is about 0.2 mV short of 0.5 V, and the residue of a D = +-1 conversion moves by that much.

Fix: the model's DAC takes VREF_DAC, the reference difference less twice the ladder current (``ladder_ua`` of the ``flash`` bench) times the source impedance. The largest per-conversion difference at typical fell from 0.216 to 0.031 mV.

Runs: the ``model`` bench at typical (``signoff sim signoff/benhold.toml model --corner typical``), its transistor record evaluated again with each model.
