OTA residue step at feedback factor one half

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vbiasdd biasdd 0 {vdd}
iref biasdd ibin 20u
xbias ibin otabias delaybias biasdd vss bias

* References through their source impedance
vvcm vcm0 0 0.8
rvcm vcm0 vcm 10
vvcmx vcmx0 0 0.35
rvcmx vcmx0 vcmx 10

* Reference step on the Cs halves, 0.25 V on each side at 10 ns
vstepp stepp0 0 pwl(0 0.8 10n 0.8 10.1n 0.55)
rstepp stepp0 stepp 10
vstepn stepn0 0 pwl(0 0.8 10n 0.8 10.1n 1.05)
rstepn stepn0 stepn 10

* Phases held in the amplify state (p2 on)
vp2 p2x 0 {vdd}
rp2 p2x p2 50
vp2b p2bx 0 0
rp2b p2bx p2b 50
vp1 p1x 0 0
rp1 p1x p1 50
vp1b p1bx 0 {vdd}
rp1b p1bx p1b 50

* Switch gates at their on levels
* Bootstrapped switches are modelled by lvt devices whose gate sits one supply above the signal, with
* their bodies at vss.
vgcf gcf0 0 {vdd+0.8}
rgcf gcf0 gcf 50
vgdac gdac0 0 {vdd+1.05}
rgdac gdac0 gdac 50
vgns gns0 0 {vdd+0.8}
rgns gns0 gns 50
vgnsb gnsb0 0 {vdd}
rgnsb gnsb0 gnsb 50

* Device under test
xota xp xn outp outn vcm otabias p1 p1b p2 p2b vdd vss ota

* Operating point of the floating nodes
* The summing nodes get a 1 Tohm bench resistor to VCMX, with the differential output servoed to zero
* at DC. Their time constant is near a second, so the servo is frozen during the step. The CMFB sense
* node gets 100 Mohm to the value that the refresh phase stores, which moves the common mode only.
expdc xpdc 0 vol='v(vcmx) - (v(outp) - v(outn))/2'
exndc xndc 0 vol='v(vcmx) + (v(outp) - v(outn))/2'
rxpdc xpdc xp 1e12
rxndc xndc xn 1e12
ecmdc cmdc 0 vol='(v(outp) + v(outn))/2 - v(vcm) + v(xota.vcmref)'
rcmdc cmdc xota.vcmfb 1e8

* Feedback capacitors, two 0.25 pF units each
xcfpa cfp xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfpb cfp xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfna cfn xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfnb cfn xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswcfp cfp gcf outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=2.9 pd=21 ps=21 nf=2
xswcfn cfn gcf outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=2.9 pd=21 ps=21 nf=2

* Sampling capacitor halves on the stepped reference
xcspa cspa xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcspb cspb xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsna csna xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsnb csnb xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswdpa cspa gdac stepp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdpb cspb gdac stepp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdna csna gdac stepn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdnb csnb gdac stepn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Next stage sampling network, 0.25 + 0.25 pF on each side
xnspa outp gns nsptopa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnspb outp gns nsptopb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsna outn gns nsntopa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnsnb outn gns nsntopb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcnspa nsptopa nsbot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcnspb nsptopb nsbot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcnsna nsntopa nsbot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcnsnb nsntopb nsbot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xnsbot nsbot gnsb vcmx vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=2.9 as=2.9 pd=21 ps=21 nf=2

* Comparator inputs and output wire loads outside the MDAC, estimated
ccompp outp 0 30f
ccompn outn 0 30f
cwoutp outp 0 10f
cwoutn outn 0 10f

* Wiring of the drawn MDAC, as in the amplify network of the loop bench
.include benches/mdac_wiring.inc

.options reltol=1e-5 vntol=1e-7 abstol=1e-13
.save v(outp) v(outn)

.control
set noaskquit

* Step and settle
tran 10p 200n 0 20p
let vout = v(outp) - v(outn)
wrdata step.txt vout
meas tran start find vout at=9.9n
meas tran final find vout at=200n
meas tran at30 find vout at=40n
meas tran at20 find vout at=30n
let step_mv = (final - start) * 1e3
let settle_30ns_mv = abs(at30 - final) * 1e3
let settle_20ns_mv = abs(at20 - final) * 1e3
print step_mv settle_20ns_mv settle_30ns_mv

* Slew rate, the steepest output edge once the step's feedthrough has passed
let slope = abs(deriv(vout))
meas tran slope_max max slope from=10.5n to=30n
let slew_v_per_ns = slope_max * 1e-9
print slew_v_per_ns
.endc
.end
