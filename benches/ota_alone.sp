OTA loop gain in the MDAC feedback network, bias current from the testbench

* Supplies and bias
* The 20 uA that the bias block's 1:1 mirror sinks from the OTA reference diode
vdd vdd 0 {vdd}
vss vss 0 0
iotabias otabias 0 20u

.include benches/ota_loop.inc
.end
