OTA loop gain in the MDAC feedback network

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vbiasdd biasdd 0 {vdd}
iref biasdd ibin 20u
xbias ibin otabias delaybias biasdd vss bias

.include benches/ota_loop.inc
.end
