Benhold capacitor array through the MDAC's switches

* Amplify-phase set-up: Cf to the outputs through the flip switches, Cs to the references
* through the DAC switches, summing nodes held by the sources whose current is read
vdd vdd 0 {vdd}
vxp xp 0 0.35
vxn xn 0 0.35
vinp inp 0 0.8
vinn inn 0 0.8
vvcmx vcmx 0 0.35
voutp outp 0 dc 0.8 ac 1
voutn outn 0 dc 0.8 ac 1 180
vrefp vrefp 0 dc 1.05 ac 0
vrefn vrefn 0 dc 0.55 ac 0 180

* Phases: p2 on, sampling and hold off, the upper DAC code on both halves
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp1e p1e 0 0
vp2 p2 0 {vdd}
vp2b p2b 0 0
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

.control
set wr_singlescale
* Cf, outputs driven apart
ac lin 1 1meg 1meg
let cf_ff = 1e15 * (imag(i(vxp)) - imag(i(vxn))) / (2 * 2 * pi * 1e6)
* Cs, references driven apart
alter voutp acmag = 0
alter voutn acmag = 0
alter vrefp acmag = 1
alter vrefn acmag = 1
ac lin 1 1meg 1meg
let cs_ff = 1e15 * (imag(i(vxp)) - imag(i(vxn))) / (2 * 2 * pi * 1e6)
let cf_ff = ac1.cf_ff
let ratio = cs_ff / cf_ff
print cf_ff cs_ff ratio
.endc
.end
