* MDAC network around the OTA in the amplify state

* References through their source impedance
vvcm vcm0 0 0.8
rvcm vcm0 vcm 10
vvcmx vcmx0 0 0.35
rvcmx vcmx0 vcmx 10
vrefp vrefp0 0 1.05
rrefp vrefp0 vrefp 10
vrefn vrefn0 0 0.55
rrefn vrefn0 vrefn 10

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
* Bootstrapped switches are modelled by lvt devices whose gate sits one supply above the signal. Their
* bodies are at vss, because a body tied to one terminal forward-biases when the other side swings below it.
vgcf gcf0 0 {vdd+0.8}
rgcf gcf0 gcf 50
vghold ghold0 0 0
rghold ghold0 ghold 50
vgdacp gdacp0 0 {vdd+1.05}
rgdacp gdacp0 gdacp 50
vgdacn gdacn0 0 {vdd}
rgdacn gdacn0 gdacn 50
vgns gns0 0 {vdd+0.8}
rgns gns0 gns 50
vgnsb gnsb0 0 {vdd}
rgnsb gnsb0 gnsb 50
vgshort gshort0 0 0
rgshort gshort0 gshort 50

* Device under test
* outp - outn = +A (inp - inn), so outn feeds back to inp and outp to inn.
xota inp inn outp outn vcm otabias p1 p1b p2 p2b vdd vss ota

* Differential loop break at the summing nodes
vzp inp xp dc 0 ac 0
vzn xn inn dc 0 ac 0
iip 0 xp dc 0 ac 0
iin xn 0 dc 0 ac 0

* Common-mode loop break across the CMFB control resistor
* A current G*vz across a resistor of conductance G is a voltage vz in series with it (Norton form).
icmv xota.vcmfb xota.cmgate dc 0 ac 0
icmi 0 xota.vcmfb dc 0 ac 0

* Replica of the CMFB control resistor, for its conductance
xrreplica rreplica 0 0 sky130_fd_pr__res_high_po_0p35 l=0.52
vrreplica rreplica 0 0.1

* Operating point of the floating nodes
* The summing nodes and the CMFB sense node have no DC path while p2 is on. Each gets a 100 Mohm
* bench resistor to the value that the switched-capacitor network settles to. The summing nodes go to
* VCMX, offset to hold the differential output at vtarget. The sense node goes to the output common
* mode less the VCM - vcmref that the refresh phase stores on the capacitors. The poles these
* resistors form sit below 10 kHz, far under every crossover. They are noiseless (noisy=0), because
* their noise would add about 0.1 mV rms to the residue below those poles.
vtarget target 0 0
expdc xpdc 0 vol='v(vcmx) - (v(outp) - v(outn) - v(target))/2'
exndc xndc 0 vol='v(vcmx) + (v(outp) - v(outn) - v(target))/2'
rxpdc xpdc xp 1e8 noisy=0
rxndc xndc xn 1e8 noisy=0
ecmdc cmdc 0 vol='(v(outp) + v(outn))/2 - v(vcm) + v(xota.vcmref)'
rcmdc cmdc xota.vcmfb 1e8 noisy=0

* Feedback capacitors, two 0.25 pF units each
xcfpa cfp xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfpb cfp xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfna cfn xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfnb cfn xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xswcfp cfp gcf outn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=2.9 pd=21 ps=21 nf=2
xswcfn cfn gcf outp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=2.9 as=2.9 pd=21 ps=21 nf=2

* Sampling capacitor halves
xcspa cspa xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcspb cspb xp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsna csna xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsnb csnb xn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Hold switches, Cs halves to the output
xswhpa cspa ghold outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswhpb cspb ghold outn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswhna csna ghold outp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswhnb csnb ghold outp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC switches for D = 0, one half to each reference
xswdpa cspa gdacp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdpb cspb gdacn vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdna csna gdacp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswdnb csnb gdacn vrefn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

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

* Output short, on in p1
xswshort outp gshort outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Comparator inputs and output wire loads outside the MDAC, estimated
ccompp outp 0 30f
ccompn outn 0 30f
cwoutp outp 0 10f
cwoutn outn 0 10f

* Wiring of the drawn MDAC
.include benches/mdac_wiring.inc
