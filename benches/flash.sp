Flash testbench

.param vcm=0.8 vlate=0 rsrc=25 tdac=61.5n

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* References
vrefpsrc refps 0 1.05
vrefnsrc refns 0 0.55
rrefp refps vrefp 10
rrefn refns vrefn 10

* Held output, one level per conversion
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
vstepp stepp cmp pwl(0 0 120n 0 121n 0.0925 220n 0.0925 221n 0.065 320n 0.065 321n 0.06 420n 0.06 421n 0.0325 520n 0.0325 521n -0.0325 620n -0.0325 621n -0.06 720n -0.06 721n -0.065 820n -0.065 821n -0.0925)
vstepn stepn cmn pwl(0 0 120n 0 121n -0.0925 220n -0.0925 221n -0.065 320n -0.065 321n -0.06 420n -0.06 421n -0.0325 520n -0.0325 521n 0.0325 620n 0.0325 621n 0.06 720n 0.06 721n 0.065 820n 0.065 821n 0.0925)
vlatep srcp stepp {vlate/2}
vlaten srcn stepn {-vlate/2}
rsrcp srcp outp {rsrc}
rsrcn srcn outn {rsrc}
* 1.2 pF is the load on each output at the strobe
choldp outp 0 1.2p
choldn outn 0 1.2p

* Phases, each from a 50 ohm source through an inverter
vp1src p1s 0 pulse({vdd} 0 1n 100p 100p 47.9n 100n)
vstrobesrc strobes 0 pulse({vdd} 0 60n 100p 100p 38.9n 100n)
vdacsrc dacs 0 pulse({vdd} 0 {tdac} 100p 100p {98.9n-tdac} 100n)
rp1 p1s p1r 50
rstrobe strobes strober 50
rdac dacs dacr 50
xp1drv p1r p1 vdd vss inv wn=1.0 wp=2.0
xstrobedrv strober strobe vdd vss inv wn=1.0 wp=2.0
xdacdrv dacr dac vdd vss inv wn=1.0 wp=2.0

xdut outp outn vrefp vrefn strobe p1 dac dhi dlo sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd vss flash
.include ip/flash.sp

* Switch gate loads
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
save v(xdut.abovehi) v(xdut.belowhi) v(dhi) v(dlo) v(sel1) v(sel1b) v(sel2) v(sel2b) v(sel3) v(sel3b) v(sel4) v(sel4b) v(strobe) v(dac) v(vdd) v(xdut.taphi) v(xdut.taplo) i(vsupply) i(vrefpsrc)

* Keep results in the constant plot
let half = 0
let low = 0
let high = 0
let vtest = 0
let step = 0
let steps = 0
let thresholds = vector(2)
let pass = 0

* Step through the levels
echo levels
tran 0.1n 900n
let half = v(vdd)[0] / 2
meas tran isupply avg i(vsupply) from=100n to=900n
meas tran iladder avg i(vrefpsrc) from=100n to=900n
meas tran vtaphi avg v(xdut.taphi) from=100n to=900n
meas tran vtaplo avg v(xdut.taplo) from=100n to=900n
let power_uw = -isupply * v(vdd)[0] * 1e6
let ladder_ua = -iladder * 1e6
let ladder_threshold_mv = (vtaphi - vtaplo) * 1000
print power_uw ladder_ua ladder_threshold_mv
linearize v(dhi) v(dlo) v(sel1) v(sel1b) v(sel2) v(sel2b) v(sel3) v(sel3b) v(sel4) v(sel4b) v(dac)

* Read the decisions and selects at the end of each p2
compose dhi_expected values 0 1 1 0 0 0 0 0 0
compose dlo_expected values 1 1 1 1 1 1 1 0 0
let decisions_wrong = 0
let selects_wrong = 0
let conversion = 0
foreach level 0 p0p185 p0p13 p0p12 p0p065 m0p065 m0p12 m0p13 m0p185
  let index = (conversion * 100e-9 + 98e-9) / 0.1e-9
  let dhi_at_$level = v(dhi)[index] gt half
  let dlo_at_$level = v(dlo)[index] gt half
  print dhi_at_$level dlo_at_$level
  let decisions_wrong = decisions_wrong + abs(dhi_at_$level - dhi_expected[conversion]) + abs(dlo_at_$level - dlo_expected[conversion])
  let selects = (v(sel1)[index] gt half) + 2 * (v(sel2)[index] gt half) + 4 * (v(sel3)[index] gt half) + 8 * (v(sel4)[index] gt half)
  let complements = (v(sel1b)[index] lt half) + 2 * (v(sel2b)[index] lt half) + 4 * (v(sel3b)[index] lt half) + 8 * (v(sel4b)[index] lt half)
  let wanted = dlo_at_$level + 2 * (1 - dlo_at_$level) + 4 * dhi_at_$level + 8 * (1 - dhi_at_$level)
  let selects_wrong = selects_wrong + (selects ne wanted) + (complements ne wanted)
  let conversion = conversion + 1
end

* Selects must stay low from p1 until the strobe
let phase = time - floor(time / 100e-9) * 100e-9
let idle = (phase gt 2e-9) * (phase lt 60e-9)
let select_sum = v(sel1) + v(sel2) + v(sel3) + v(sel4)
let idle_select_v = vecmax(idle * select_sum)
print decisions_wrong selects_wrong idle_select_v

* Bisect the upper threshold with one conversion per run, behind 300 ohm and then 25 ohm
* Bisect the 25 ohm case to 30 nV, which leaves a late decision.
foreach resistance 300 25
  echo bisection at $resistance ohm
  alterparam rsrc = $resistance
  let low = 0.09
  let high = 0.17
  let step = 0
  let steps = 15 + 6 * ($resistance lt 100)
  while step < steps
    let vtest = (low + high) / 2
    alterparam vlate = $&vtest
    reset
    tran 0.1n 100n
    meas tran dhiend find v(dhi) at=98n
    if dhiend gt v(vdd)[0] / 2
      let high = vtest
    else
      let low = vtest
    end
    let step = step + 1
  end
  let thresholds[pass] = (low + high) / 2
  let pass = pass + 1
end
let flash_threshold_300_mv = thresholds[0] * 1000
let flash_threshold_mv = thresholds[1] * 1000
print flash_threshold_mv flash_threshold_300_mv

* Run just above the threshold, where the decision comes late
* Move the dac edge to 0.3 ns after the strobe, because the bisection cannot push the decision
* past 1.5 ns, and the selects must be seen following a decision that comes after the dac edge.
alterparam vlate = $&high
alterparam tdac = 60.3n
reset
tran 0.1n 100n
let half = v(vdd)[0] / 2
meas tran tstrobe when v(strobe)=half rise=1
meas tran tdac when v(dac)=half rise=1
let decided = v(xdut.abovehi) + v(xdut.belowhi)
meas tran tdecided when decided=half rise=1
meas tran dhilate find v(dhi) at=98n
meas tran sel3late find v(sel3) at=98n
meas tran sel4late find v(sel4) at=98n
meas tran sel3blate find v(sel3b) at=98n
meas tran sel4blate find v(sel4b) at=98n
let late_decide_ns = (tdecided - tstrobe) * 1e9
let late_after_dac = tdecided gt tdac
let dhi_late = dhilate gt half
let late_agree = (dhi_late eq (sel3late gt half)) * (dhi_late eq (sel4late lt half)) * (dhi_late eq (sel3blate lt half)) * (dhi_late eq (sel4blate gt half))
print late_decide_ns late_after_dac dhi_late late_agree
.endc

.end
