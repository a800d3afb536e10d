* Linear solver of the stage transients

* Use KLU in place of Sparse
* A 9-conversion record at slow ran about 9 % faster with the same waveforms to 0.01 mV.
.options klu
