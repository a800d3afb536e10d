Benhold bottom-plate sampling charge

* Supply and references through their source impedance
vdd vdd 0 {vdd}
vvcm vcm0 0 0.8
rvcm vcm0 vcm 10
vvcmx vcmx0 0 0.35
rvcmx vcmx0 vcmx 10
vvrefp vrefp0 0 1.05
rvrefp vrefp0 vrefp 10
vvrefn vrefn0 0 0.55
rvrefn vrefn0 vrefn 10

* Input through 25 ohm a side
vinp inp0 0 0.8
rinp inp0 inp 25
vinn inn0 0 0.8
rinn inn0 inn 25

* Sampling phases, 170 ps edges through 50 ohm
* p1 rises at 10 ns once the bootstrap capacitors have charged. p1e opens the bottom plates at
* 30 ns and p1 stays on past the record, so the summing nodes see the bottom-plate switch alone.
vp1 p1x 0 pulse(0 {vdd} 10n 170p 170p 50n 200n)
rp1 p1x p1 50
vp1b p1bx 0 pulse({vdd} 0 10n 170p 170p 50n 200n)
rp1b p1bx p1b 50
vp1e p1ex 0 pulse(0 {vdd} 10n 170p 170p 20n 200n)
rp1e p1ex p1e 50

* Amplify-phase switches off
vp2 p2 0 0
vp2b p2b 0 {vdd}
vhold hold 0 0
vholdb holdb 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel1b sel1b 0 {vdd}
vsel2b sel2b 0 {vdd}
vsel3b sel3b 0 {vdd}
vsel4b sel4b 0 {vdd}

* Outputs held at VCM, as the OTA holds them while sampling
voutp outp 0 0.8
voutn outn 0 0.8

xdut inp inn xp xn outp outn vcmx vrefp vrefn p1 p1b p1e p2 p2b hold holdb
+ sel1 sel1b sel2 sel2b sel3 sel3b sel4 sel4b vdd 0 mdac

* OTA input capacitance, estimated
cotap xp 0 0.25p
cotan xn 0 0.25p

.save v(xp) v(xn)

.control
set noaskquit

* Sample at three input levels
let levels = vector(3)
let levels[0] = -0.49
let levels[1] = 0
let levels[2] = 0.49
let charge = vector(3)
let index = 0
while index < 3
  let sidep = 0.8 + levels[index] / 2
  let siden = 0.8 - levels[index] / 2
  alter vinp dc = sidep
  alter vinn dc = siden
  tran 20p 40n
  let vx = v(xp) - v(xn)
  meas tran before find vx at=29.9n
  meas tran after find vx at=40n
  let charge[index] = (after - before) * 1e3
  let index = index + 1
end

* Injection as a step of the summing nodes, mV, its mean and its slope over the input
let injection_low_mv = charge[0]
let injection_mid_mv = charge[1]
let injection_high_mv = charge[2]
let injection_mean_mv = mean(charge)
let injection_slope = (charge[2] - charge[0]) / 0.98 / 1e3
print injection_low_mv injection_mid_mv injection_high_mv injection_mean_mv injection_slope
.endc
.end
