Comparator testbench

.param vcm=0.8 rsrc=25

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* References
vrefpsrc refps 0 1.05
vrefnsrc refns 0 0.55
rrefp refps vrefp 10
rrefn refns vrefn 10

* Held output through its source impedance
* The comparator is measured behind the flash's threshold capacitors, which attenuate the input
* and float its gates once the hold ends, so the upper flash comparator is used. 1.2 pF is the
* load on each output at the strobe.
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
vsrcp srcp cmp 0
vsrcn srcn cmn 0
rsrcp srcp outp {rsrc}
rsrcn srcn outn {rsrc}
choldp outp 0 1.2p
choldn outn 0 1.2p

* Start with the plates at VCM, where the previous conversion leaves their mean
.ic v(xdut.platehip)={vcm} v(xdut.platehin)={vcm} v(xdut.platelop)={vcm} v(xdut.platelon)={vcm}

* Phases, each from a 50 ohm source through an inverter, with the stage timing at typical
vp1src p1s 0 pulse({vdd} 0 1n 100p 100p 47.9n 100n)
vp1bsrc p1bs 0 pulse(0 {vdd} 1n 100p 100p 47.9n 100n)
vp1esrc p1es 0 pulse({vdd} 0 1n 100p 100p 47.2n 100n)
vp1ebsrc p1ebs 0 pulse(0 {vdd} 1n 100p 100p 47.2n 100n)
vholdsrc holds 0 pulse({vdd} 0 50.3n 100p 100p 9.63n 100n)
vholdbsrc holdbs 0 pulse(0 {vdd} 50.3n 100p 100p 9.66n 100n)
vstrobesrc strobes 0 pulse({vdd} 0 60n 100p 100p 38.9n 100n)
vdacsrc dacs 0 pulse({vdd} 0 61.5n 100p 100p 37.4n 100n)
rp1 p1s p1r 50
rp1b p1bs p1br 50
rp1e p1es p1er 50
rp1eb p1ebs p1ebr 50
rhold holds holdr 50
rholdb holdbs holdbr 50
rstrobe strobes strober 50
rdac dacs dacr 50
xp1drv p1r p1 vdd vss inv wn=1.0 wp=2.0
xp1bdrv p1br p1b vdd vss inv wn=1.0 wp=2.0
xp1edrv p1er p1e vdd vss inv wn=1.0 wp=2.0
xp1ebdrv p1ebr p1eb vdd vss inv wn=1.0 wp=2.0
xholddrv holdr hold vdd vss inv wn=1.0 wp=2.0
xholdbdrv holdbr holdb vdd vss inv wn=1.0 wp=2.0
xstrobedrv strober strobe vdd vss inv wn=1.0 wp=2.0
xdacdrv dacr dac vdd vss inv wn=1.0 wp=2.0

xdut outp outn vrefp vrefn strobe p1 p1b p1e p1eb hold holdb dac dhi dlo
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss flash
.include ip/flash.sp

* Logic loads
csel1 sel1 0 30f
csel1b sel1b 0 30f
csel2 sel2 0 30f
csel2b sel2b 0 30f
csel3 sel3 0 30f
csel3b sel3b 0 30f
csel4 sel4 0 30f
csel4b sel4b 0 30f
cdhi dhi 0 10f
cdlo dlo 0 10f

.control
save v(xdut.abovehi) v(xdut.belowhi) v(xdut.clk) v(dhi) v(outp) v(outn) v(vdd)

* Keep results in the constant plot
let low = 0.095
let high = 0.155
let step = 0
let vtest = 0
let trip = 0
let offset_mv = 0
let kick_diff_mv = 0
let kick_cm_mv = 0
let t_decide_p_ns = 0
let t_decide_n_ns = 0
let t_decide_ns = 0

* Bisect the upper threshold, one conversion a step
* Ten steps over 95 to 155 mV resolve the trip point to 59 uV, and the bracket reaches five
* times the 6 mV sigma limit on either side of 125 mV. The offset needs far less, but the
* decision-time runs take their 1 mV overdrive from this trip point, and each 0.1 mV of error
* there moves the decision time by about 5 ps at typical and 23 ps at slow.
echo bisection
while step < 10
  let vtest = (low + high) / 2
  let levelp = vtest / 2
  let leveln = -vtest / 2
  alter vsrcp = $&levelp
  alter vsrcn = $&leveln
  tran 0.5n 66n
  meas tran decision find v(dhi) at=65n
  if decision gt v(vdd)[0] / 2
    let high = vtest
  else
    let low = vtest
  end
  let step = step + 1
end
let trip = (low + high) / 2
let offset_mv = (trip - 0.125) * 1000
print offset_mv

* Decide 1 mV above the trip point, and read the kick on the held output
echo decision time
let levelp = (trip + 0.001) / 2
let leveln = -(trip + 0.001) / 2
alter vsrcp = $&levelp
alter vsrcn = $&leveln
tran 0.02n 66n 50n
let half = v(vdd)[0] / 2
meas tran tclkp when v(xdut.clk)=half rise=1
meas tran tabove when v(xdut.abovehi)=half rise=1
let t_decide_p_ns = (tabove - tclkp) * 1e9
let vdiff = v(outp) - v(outn)
let vcommon = (v(outp) + v(outn)) / 2
meas tran diffbefore find vdiff at=59.9n
meas tran diffpeak max vdiff from=60n to=64n
meas tran diffdip min vdiff from=60n to=64n
meas tran commonbefore find vcommon at=59.9n
meas tran commonpeak max vcommon from=60n to=64n
meas tran commondip min vcommon from=60n to=64n
let kick_diff_mv = max(diffpeak - diffbefore, diffbefore - diffdip) * 1000
let kick_cm_mv = max(commonpeak - commonbefore, commonbefore - commondip) * 1000

* Decide 1 mV below the trip point
let levelp = (trip - 0.001) / 2
let leveln = -(trip - 0.001) / 2
alter vsrcp = $&levelp
alter vsrcn = $&leveln
tran 0.02n 66n 50n
let half = v(vdd)[0] / 2
meas tran tclkn when v(xdut.clk)=half rise=1
meas tran tbelow when v(xdut.belowhi)=half rise=1
let t_decide_n_ns = (tbelow - tclkn) * 1e9
let t_decide_ns = max(t_decide_p_ns, t_decide_n_ns)
print t_decide_p_ns t_decide_n_ns t_decide_ns kick_diff_mv kick_cm_mv
.endc

.end
