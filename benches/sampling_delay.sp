Benhold sampling instant through the input network

.param trim_code = 3
.param bit0 = {trim_code - 2*floor(trim_code/2)}
.param bit1 = {floor(trim_code/2) - 2*floor(trim_code/4)}
.param bit2 = {floor(trim_code/4) - 2*floor(trim_code/8)}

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
ibias ibias 0 10u

* Clock through 50 ohm, high from 5 ns in each 100 ns period, as in the phase generator bench
vclock clock_source 0 pulse(0 {vdd} 5n 100p 100p 49.9n 100n)
rclock clock_source clk 50
vtrim0 trim0 0 {bit0*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim2 trim2 0 {bit2*vdd}

* Phase generator, p1e to the bottom-plate switches and the flash's reset gates as in the stage
xphase clk trim0 trim1 trim2 ibias p1g p1gb p1e p1eb p2g p2gb p2e p2eb holdg holdgb strobe strobeb
+ dac dacb p1_out p2_out p2e_out vdd 0 phase_gen
cp1g p1g 0 0.3p
cp1gb p1gb 0 0.3p
cp2g p2g 0 0.1p
cp2gb p2gb 0 0.1p
cp2e p2e 0 0.1p
cp2eb p2eb 0 0.1p
choldg holdg 0 0.1p
choldgb holdgb 0 0.1p
cstrobe strobe 0 0.1p
cstrobeb strobeb 0 0.1p
cdac dac 0 0.1p
cdacb dacb 0 0.1p
cp1_out p1_out 0 0.2p
cp2_out p2_out 0 0.2p
cp2e_out p2e_out 0 0.2p
cwp1e p1e 0 10f
xresetn1 vrefp p1e vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetn2 vrefp p1e vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetn3 vrefp p1e vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetn4 vrefp p1e vrefp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xresetp1 vrefp p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetp2 vrefp p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetp3 vrefp p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xresetp4 vrefp p1eb vrefp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input through 25 ohm a side, a differential ramp of 0.1 V/ns that crosses zero at 157 ns
* It runs from 154 to 160 ns, over the p1e fall of period 1 at every corner, then steps from +0.3 V to
* -0.3 V at 165 ns, long after the bottom plates opened. The summing nodes follow that step by the share
* of the plates that the OTA input and wiring leave, which turns the settled summing nodes back into the
* sampled input.
vinp inp0 0 pwl(0 0.65 154n 0.65 160n 0.95 165n 0.95 165.1n 0.65)
rinp inp0 inp 25
vinn inn0 0 pwl(0 0.95 154n 0.95 160n 0.65 165n 0.65 165.1n 0.95)
rinn inn0 inn 25
cwinp inp 0 15f
cwinn inn 0 15f

* Top-plate switches on through the record, amplify-phase switches off
vp1 p1x 0 pulse(0 {vdd} 10n 170p 170p 200n 400n)
rp1 p1x p1 50
vp1b p1bx 0 pulse({vdd} 0 10n 170p 170p 200n 400n)
rp1b p1bx p1b 50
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

.save v(xp) v(xn) v(p1e)
.tran 20p 170n

* Sampled input, and the input's delay from the half-swing fall of p1e in period 1
.meas tran p1e_fall when v(p1e)={vdd/2} fall=1 td=150n
.meas tran settled find par('v(xp) - v(xn)') at=164.9n
.meas tran stepped find par('v(xp) - v(xn)') at=170n
.meas tran plate_share param='(settled - stepped) / 0.6'
.meas tran sampled_mv param='(0.3 - settled / plate_share) * 1e3'
.meas tran sampling_delay_ps param='(p1e_fall - 157n - sampled_mv * 1e-3 / 0.1e9) * 1e12'
.meas tran p1e_fall_ns param='(p1e_fall - 105.05n) * 1e9'

.end
