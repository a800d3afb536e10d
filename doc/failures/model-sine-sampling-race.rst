Model input sampled in a race
=============================

The first model SNDR with the noise left out came to 59.2 dB, where an ideal 10-bit quantiser of a 0.49 V sine gives 61.8 dB. The testbench moved the sine input and the sampler stepped its plate voltage on the same 20 ps grid, so at some instants the sampler read the input before the testbench updated it and at others after. That is a random 20 ps of sampling jitter, about 0.7 mV at the sine's steepest slope.

Fix: the testbench moves the input half a step after the sampler, so the sampler always reads the value of the last half step. The same record then gave 61.9 dB.

Runs: the model alone in Icarus on the parameters of the typical corner, 1024 conversions of a 12.02 MHz sine, before and after.
