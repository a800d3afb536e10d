Benhold capacitor array through the MDAC's switches

* Amplify-phase set-up: Cf to the outputs through the flip switches, Cs to the references
* through the DAC switches, summing nodes held by the sources whose current is read
vdd vdd 0 {vdd}
vxp xp 0 0.35
vxn xn 0 0.35
vinp inp 0 0.8
vinn inn 0 0.8
vvcmx vcmx 0 0.35

* Capacitance from the current under a slow differential ramp, 1 mV/ns apart
* An AC analysis cannot see the flip switches on, because their boosted gates float in the operating point.
voutp outp 0 pwl(0 0.8 40n 0.8 140n 0.85)
voutn outn 0 pwl(0 0.8 40n 0.8 140n 0.75)
vrefp vrefp 0 pwl(0 1.05 160n 1.05 260n 1.10)
vrefn vrefn 0 pwl(0 0.55 160n 0.55 260n 0.50)

* Phases: p2 after 20 ns of boost-capacitor charge, sampling and hold off, the upper DAC code on both halves
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp2 p2 0 pwl(0 0 20n 0 20.2n {vdd})
vp2b p2b 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vhold hold 0 0
vholdb holdb 0 {vdd}
vsel1 sel1 0 {vdd}
vsel1b sel1b 0 0
vsel2 sel2 0 0
vsel2b sel2b 0 {vdd}
vsel3 sel3 0 {vdd}
vsel3b sel3b 0 0
vsel4 sel4 0 0
vsel4b sel4b 0 {vdd}

xdut inp inn xp xn outp outn vcmx vrefp vrefn p1 p1b p1e p2 p2b hold holdb
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd 0 mdac

.save i(vxp) i(vxn)

.control
set numdgt=8
tran 0.1n 260n 0 0.2n
let apart = i(vxp) - i(vxn)
meas tran rest_f avg apart from=30n to=38n
meas tran ramp_f avg apart from=80n to=135n
meas tran rest_s avg apart from=145n to=155n
meas tran ramp_s avg apart from=200n to=255n

* Each plate sees 0.5 mV/ns, so the summing nodes' difference carries 1 mA per 1 uF
let cf_ff = abs(ramp_f - rest_f) * 1e15 / 1e6
let cs_ff = abs(ramp_s - rest_s) * 1e15 / 1e6
let ratio = cs_ff / cf_ff
print cf_ff cs_ff ratio
.endc
.end
