* Bias current mirror

.subckt bias ibias ota_bias delay_bias vdd vss

* Reference diode
* L 2 for output resistance, 2 uA/um puts gm/ID near 10 and VGS 0.74 V at typical
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Mirror outputs
* 1:1 to the OTA reference diode
xmota ota_bias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1:2 to the phase generator, 10 uA
xmdelay delay_bias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Wire loads
cwbias ibias vss 5f
cwota ota_bias vss 5f
cwdelay delay_bias vss 5f

.ends bias
