Flash testbench

.param vcm=0.8 rsrc=25 tdac=61.5n

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* References
vrefpsrc refps 0 1.05
vrefnsrc refns 0 0.55
rrefp refps vrefp 10
rrefn refns vrefn 10

* Held output
* Each conversion sits at VCM in p1, takes its level in the hold and moves to the opposite
* level after the dac edge, as the residue would. The levels run walks the output common mode
* through VCM, VCM + 30 mV and VCM - 30 mV.
vcmp cmp 0 {vcm}
vcmn cmn 0 {vcm}
vlevelp levelp cmp pwl(0 0 150.5n 0 151.5n 0.1225 162n 0.1225 163n -0.0625 199.5n -0.0625 200.5n 0
+ 250.5n 0 251.5n 0.035 262n 0.035 263n -0.095 299.5n -0.095 300.5n 0
+ 350.5n 0 351.5n 0.06 362n 0.06 363n -0.06 399.5n -0.06 400.5n 0
+ 450.5n 0 451.5n 0.0625 462n 0.0625 463n -0.0025 499.5n -0.0025 500.5n 0
+ 550.5n 0 551.5n -0.0625 562n -0.0625 563n 0.0025 599.5n 0.0025 600.5n 0
+ 650.5n 0 651.5n -0.06 662n -0.06 663n 0.06 699.5n 0.06 700.5n 0
+ 750.5n 0 751.5n -0.035 762n -0.035 763n 0.095 799.5n 0.095 800.5n 0
+ 850.5n 0 851.5n -0.1225 862n -0.1225 863n 0.0625 899.5n 0.0625 900.5n 0)
vleveln leveln cmn pwl(0 0 150.5n 0 151.5n -0.0625 162n -0.0625 163n 0.1225 199.5n 0.1225 200.5n 0
+ 250.5n 0 251.5n -0.095 262n -0.095 263n 0.035 299.5n 0.035 300.5n 0
+ 350.5n 0 351.5n -0.06 362n -0.06 363n 0.06 399.5n 0.06 400.5n 0
+ 450.5n 0 451.5n -0.0025 462n -0.0025 463n 0.0625 499.5n 0.0625 500.5n 0
+ 550.5n 0 551.5n 0.0025 562n 0.0025 563n -0.0625 599.5n -0.0625 600.5n 0
+ 650.5n 0 651.5n 0.06 662n 0.06 663n -0.06 699.5n -0.06 700.5n 0
+ 750.5n 0 751.5n 0.095 762n 0.095 763n -0.035 799.5n -0.035 800.5n 0
+ 850.5n 0 851.5n 0.0625 862n 0.0625 863n -0.1225 899.5n -0.1225 900.5n 0)

* Threshold search level
* The plates see the output only in the hold, so a level held through the whole conversion
* drives the flash as the held output does.
vtestp srcp levelp 0
vtestn srcn leveln 0

* Start each search with the plates at VCM, where the previous conversion leaves their mean
.ic v(xdut.platehip)={vcm} v(xdut.platehin)={vcm} v(xdut.platelop)={vcm} v(xdut.platelon)={vcm}

* Source impedance and the OTA's load on each output at the strobe
rsrcp srcp outp {rsrc}
rsrcn srcn outn {rsrc}
choldp outp 0 1.2p
choldn outn 0 1.2p

* Phases, each from a 50 ohm source through an inverter
* Stage timing from the phase_gen bench at typical: p1e falls 0.7 ns before p1, p2 and the hold
* rise 1.3 ns after p1 falls, and the hold ends 30 ps after the strobe rises.
vp1src p1s 0 pulse({vdd} 0 1n 100p 100p 47.9n 100n)
vp1bsrc p1bs 0 pulse(0 {vdd} 1n 100p 100p 47.9n 100n)
vp1esrc p1es 0 pulse({vdd} 0 1n 100p 100p 47.2n 100n)
vp1ebsrc p1ebs 0 pulse(0 {vdd} 1n 100p 100p 47.2n 100n)
vholdsrc holds 0 pulse({vdd} 0 50.3n 100p 100p 9.63n 100n)
vholdbsrc holdbs 0 pulse(0 {vdd} 50.3n 100p 100p 9.66n 100n)
vstrobesrc strobes 0 pulse({vdd} 0 60n 100p 100p 38.9n 100n)
vdacsrc dacs 0 pulse({vdd} 0 {tdac} 100p 100p {98.9n-tdac} 100n)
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
save v(xdut.abovehi) v(xdut.belowhi) v(xdut.abovelo) v(xdut.belowlo) v(dhi) v(dlo)
save v(sel1) v(sel1b) v(sel2) v(sel2b) v(sel3) v(sel3b) v(sel4) v(sel4b) v(strobe) v(dac)
save v(vdd) v(xdut.taphi) v(xdut.taplo) i(vsupply) i(vrefpsrc)

* Keep results in the constant plot
let half = 0
let low = 0
let high = 0
let vtest = 0
let step = 0
let pass = 0
let thresholds = vector(6)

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

* Bisect each threshold at each common mode, one conversion a step
* Twelve steps over 105 to 145 mV leave 10 uV. A threshold outside that bracket ends on its
* edge, 20 mV from 125 mV.
foreach side 1 -1
  foreach shift 0 0.03 -0.03
    echo bisection of side $side at common mode shift $shift
    let low = 0.105
    let high = 0.145
    let step = 0
    while step < 12
      let vtest = (low + high) / 2
      let levelp = $shift + $side * vtest / 2
      let leveln = $shift - $side * vtest / 2
      alter vtestp = $&levelp
      alter vtestn = $&leveln
      tran 0.5n 66n
      if $side > 0
        meas tran decision find v(dhi) at=65n
      else
        meas tran decision find v(dlo) at=65n
      end
      let above = decision gt v(vdd)[0] / 2
      if above eq ($side > 0)
        let high = vtest
      else
        let low = vtest
      end
      let step = step + 1
    end
    let thresholds[pass] = (low + high) / 2
    let pass = pass + 1
  end
end

* Upper thresholds are positive, lower ones are printed as magnitudes
let threshold_hi_cm0_mv = thresholds[0] * 1000
let threshold_hi_cmp30_mv = thresholds[1] * 1000
let threshold_hi_cmm30_mv = thresholds[2] * 1000
let threshold_lo_cm0_mv = thresholds[3] * 1000
let threshold_lo_cmp30_mv = thresholds[4] * 1000
let threshold_lo_cmm30_mv = thresholds[5] * 1000
let threshold_error_mv = vecmax(abs(thresholds - 0.125)) * 1000
print threshold_hi_cm0_mv threshold_hi_cmp30_mv threshold_hi_cmm30_mv
print threshold_lo_cm0_mv threshold_lo_cmp30_mv threshold_lo_cmm30_mv threshold_error_mv

* Run just above the upper threshold at VCM, where the decision comes late
* Move the dac edge to 0.3 ns after the strobe, because the bisection cannot push the decision
* past 1.5 ns, and the selects must be seen following a decision that comes after the dac edge.
let levelp = (thresholds[0] + 10e-6) / 2
let leveln = -levelp
alter vtestp = $&levelp
alter vtestn = $&leveln
let supply = v(vdd)[0]
alter @vdacsrc[pulse] = [ $&supply 0 60.3n 100p 100p 38.6n 100n ]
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
