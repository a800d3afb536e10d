Comparator testbench

.param vid=0.125 vcm=0.8 vthresh=0.125 rsrc=300 tclk=1n

* Supply
vsupply vdd 0 {vdd}
vground vss 0 0

* Held output through its source impedance
* 1.2 pF is the load on each output at the strobe (next stage, feedback and CMFB capacitors)
vsrcp srcp 0 {vcm+vid/2}
vsrcn srcn 0 {vcm-vid/2}
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}
choldp inp 0 1.2p
choldn inn 0 1.2p

* Threshold references
vrefp rsp 0 {vcm+vthresh/2}
vrefn rsn 0 {vcm-vthresh/2}
rrefp rsp refp 10
rrefn rsn refn 10

* Clock
vclk clks 0 pulse(0 {vdd} {tclk} 100p 100p 40n 100n)
rclk clks clk 50

xdut inp inn refp refn clk outp outn vdd vss comparator

* Logic loads
cloadp outp 0 5f
cloadn outn 0 5f

.control
save v(outp) v(outn) v(clk) v(inp) v(inn) v(vdd) i(vsupply)

* Keep results in the constant plot
let trips = vector(2)
let trip = 0
let pass = 0
let vtest = 0
let t_decide_p_ns = 0
let t_decide_n_ns = 0

* Find the trip point by bisection, first at the held output, then at a stiff source
foreach resistance 300 10
  echo bisection at $resistance ohm
  alterparam rsrc = $resistance
  let low = 0.095
  let high = 0.155
  let step = 0
  while step < 16
    let middle = (low + high) / 2
    alterparam vid = $&middle
    reset
    tran 2p 6n
    let last = length(time) - 1
    let diff = v(outp)[last] - v(outn)[last]
    if diff > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trips[pass] = (low + high) / 2
  let pass = pass + 1
end
let trip = trips[0]
let offset_mv = (trip - 0.125) * 1000
let kick_offset_mv = (trips[0] - trips[1]) * 1000
print offset_mv kick_offset_mv
alterparam rsrc = 300

* Decide 1 mV above the trip point
let vtest = trip + 0.001
alterparam vid = $&vtest
reset
tran 2p 6n
meas tran tclkp when v(clk)=0.5*vdd rise=1
meas tran toutp when v(outp)=0.5*vdd rise=1
let t_decide_p_ns = (toutp - tclkp) * 1e9

* Decide 1 mV below the trip point
let vtest = trip - 0.001
alterparam vid = $&vtest
reset
tran 2p 6n
meas tran tclkn when v(clk)=0.5*vdd rise=1
meas tran toutn when v(outn)=0.5*vdd rise=1
let t_decide_n_ns = (toutn - tclkn) * 1e9
let t_decide_ns = max(t_decide_p_ns, t_decide_n_ns)
print t_decide_p_ns t_decide_n_ns t_decide_ns

* Run at 10 MHz, 5 mV above the trip point
echo clocked run
let vtest = trip + 0.005
alterparam vid = $&vtest
alterparam tclk = 10n
reset
tran 10p 300n
meas tran isupply avg i(vsupply) from=200n to=300n
let supply = v(vdd)[0]
let power_uw = -isupply * supply * 1e6

* Peak disturbance of the held output while the clock is high
let vdiff = v(inp) - v(inn)
let vcommon = (v(inp) + v(inn)) / 2
meas tran diffbefore find vdiff at=209.9n
meas tran diffpeak max vdiff from=210n to=250n
meas tran diffdip min vdiff from=210n to=250n
meas tran commonbefore find vcommon at=209.9n
meas tran commonpeak max vcommon from=210n to=250n
meas tran commondip min vcommon from=210n to=250n
let kick_diff_mv = max(diffpeak - diffbefore, diffbefore - diffdip) * 1000
let kick_cm_mv = max(commonpeak - commonbefore, commonbefore - commondip) * 1000
print power_uw kick_diff_mv kick_cm_mv
.endc

.end
