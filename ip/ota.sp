* Folded-cascode OTA with switched-capacitor CMFB

.subckt ota inp inn outp outn vcm ibias p1 p1b p2 p2b vdd vss

* Reference diode
xmpref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 uA/um, gm/ID 9, lvt keeps the pin at 0.8 V at ss for the sinking mirror

* Tail and input pair
xmtail tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=1 nf=30 ad=43.5 as=43.5 pd=309 ps=309 $ 15:1, about 320 uA at typical; at 13:1 the stage at ss, 1.62 V, 85 C had no trim code left (too slow to hold and amplify)
xm1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=164.8 ps=164.8 $ gm/ID 12, 160 uA, minimum L for low input capacitance
xm2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=23.2 pd=164.8 ps=164.8 $ gm/ID 12, 160 uA, minimum L for low input capacitance

* Folding sinks
xm5 fold1 vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=16 ad=34.8 as=34.8 pd=244.8 ps=244.8 $ about 360 uA, above the 320 uA tail, so no cascode turns off while the OTA slews; L 2 for drain resistance
xm6 fold2 vbn vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=16 ad=34.8 as=34.8 pd=244.8 ps=244.8 $ about 360 uA, above the 320 uA tail, so no cascode turns off while the OTA slews; L 2 for drain resistance

* NMOS cascodes
xm7 outn vcn1 fold1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ about 200 uA, about 40 uA at full slew, L 0.5 keeps the fold pole high
xm8 outp vcn2 fold2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ about 200 uA, about 40 uA at full slew, L 0.5 keeps the fold pole high

* PMOS cascodes
xm9 outn vcp up1 up1 sky130_fd_pr__pfet_01v8_lvt w=260 l=1 nf=12 ad=37.7 as=37.7 pd=263.8 ps=263.8 $ about 200 uA; L 1, because at L 2 the gate capacitance put a pole in the CMFB path and its phase margin fell to 53 deg at slow; lvt so that vcp stays above 0.4 V at ss
xm10 outp vcp up2 up2 sky130_fd_pr__pfet_01v8_lvt w=260 l=1 nf=12 ad=37.7 as=37.7 pd=263.8 ps=263.8 $ about 200 uA; L 1, because at L 2 the gate capacitance put a pole in the CMFB path and its phase margin fell to 53 deg at slow; lvt so that vcp stays above 0.4 V at ss

* Top current sources
xm11 up1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=424 l=4 nf=16 ad=61.48 as=61.48 pd=432.6 ps=432.6 $ fixed 125 uA, L 4 for drain resistance
xm12 up2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=424 l=4 nf=16 ad=61.48 as=61.48 pd=432.6 ps=432.6 $ fixed 125 uA, L 4 for drain resistance
xm13 up1 cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ CMFB share: the rest of the cascode current above the fixed sources, set by the loop
xm14 up2 cmgate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=1 nf=4 ad=5.22 as=5.22 pd=37.2 ps=37.2 $ CMFB share: the rest of the cascode current above the fixed sources, set by the loop

* Sink bias
xmbn vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xmnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ density of the folding sinks

* Fold reference
* The boosters hold both fold nodes at this voltage, about 0.28 V.
xmbf fref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xrfref fref vss vss sky130_fd_pr__res_high_po_0p35 l=24

* Level shifters for the boosters
* The fold nodes sit near 0.28 V, too low for an NMOS pair, so each is lifted by a PMOS follower.
xmfsr lsr ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xmfr vss fref lsr lsr sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 uA/um, a VSG near 0.8 V clears the booster tail
xmfs1 ls1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xmf1 vss fold1 ls1 ls1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the reference follower
xmfs2 ls2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA
xmf2 vss fold2 ls2 ls2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches the reference follower

* NMOS cascode boosters
xmbt1 bt1 vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 20 uA
xmba1 na1 lsr bt1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, lvt for tail headroom at ff
xmbb1 vcn1 ls1 bt1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, lvt for tail headroom at ff
xmla1 na1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, lvt keeps the pair drains above 0.75 V at ss
xmlb1 vcn1 na1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, lvt keeps the pair drains above 0.75 V at ss
xmbt2 bt2 vbn vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 20 uA
xmba2 na2 lsr bt2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, lvt for tail headroom at ff
xmbb2 vcn2 ls2 bt2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 16, lvt for tail headroom at ff
xmla2 na2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, lvt keeps the pair drains above 0.75 V at ss
xmlb2 vcn2 na2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, lvt keeps the pair drains above 0.75 V at ss

* Booster compensation
* About 0.2 pF each. Sets the booster crossover under the follower and the drawn fold-node poles; at 0.1 pF the
* extracted stage rang for 20 ns after the DAC step.
xcb1 vcn1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcb2 vcn2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Top source bias
xmbp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 10 uA
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=34 l=4 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ density of the fixed top sources

* PMOS cascode bias
* The drop across the resistor sets the VDS of the top sources.
xmbq vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 10 uA
xmcp vcp vcp uref uref sky130_fd_pr__pfet_01v8_lvt w=18.5 l=1 ad=5.365 as=5.365 pd=37.58 ps=37.58 $ about the current density of the PMOS cascodes
xruref vdd uref vss sky130_fd_pr__res_high_po_0p35 l=38
xcvcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ holds vcp against the common-mode swing of up1 and up2, which the cascode gates carry into it

* Refresh reference
* vcmref follows cmgate through a two-stage unity-gain buffer. The refreshed capacitors hold VCM against
* vcmref, so the loop settles where its own control voltage equals vcmref and only the buffer offset
* reaches the output common mode. A replica diode here left every mirror error undivided.
xmrt rtail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 12 uA
xmr1 rd1 vcmref rtail rtail sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ area sets the output common-mode spread
xmr2 rd2 cmgate rtail rtail sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ area sets the output common-mode spread
xmr3 rd1 rd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, low gm/ID, so its mismatch counts less
xmr4 rd2 rd1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, low gm/ID, so its mismatch counts less
xmr6 vcmref rd2 vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ density of the mirror, so both pair drains sit at one VGS
xmr7 vcmref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 24 uA, for the output pole with pair a on vcmref in p1
xrrz rd2 rz vss sky130_fd_pr__res_high_po_0p35 l=2 $ moves the compensation zero into the left half plane
xcrc rz vcmref sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, for loads up to the 0.9 pF of pair a in p1

* Sense capacitor pairs
* Pair a senses the outputs in p2 while pair b is refreshed to VCM against vcmref, and the roles swap
* in p1. The sense node always hangs on a freshly refreshed pair, so the loop works in both phases,
* and a wrong start is corrected within a phase or two without ever resetting the sense node.
xcap capt capb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ large, for loop speed in p2, where Cs, Cf and the next stage load the outputs
xcan cant canb sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ large, for loop speed in p2, where Cs, Cf and the next stage load the outputs
xcbp cbpt cbpb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ small, because the outputs are light in p1 and a larger pair cost phase margin there
xcbn cbnt cbnb sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ small, because the outputs are light in p1 and a larger pair cost phase margin there

* CMFB control resistor
* Keeps the sense node and the gates two nets, so that the loop-gain bench can break the common-mode loop here.
* l 0.52, because the kit's resistor cell drawn under about 0.505 um fails Magic's P+ poly rule.
xrcm vcmfb cmgate vss sky130_fd_pr__res_high_po_0p35 l=0.52

* Pair a to the outputs and the sense node, on in p2
* The output and VCM switches see 0.55 to 1.05 V, so each is an lvt transmission gate with its
* bodies tied to the driven net. The sense and vcmref sides stay between 0.3 and 0.9 V, where a
* small NMOS alone conducts at every corner and injects the least charge. Its body sits at vbp, within
* 40 mV of the settled control voltage at every corner. At the DC operating point only junction leakage
* reaches the sense node, and with the body at vss the sense node and vcmref started near 0 V.
* In p2 each sense capacitor loads its output through these switches. Their resistance in series with
* it must stay well under the amplify loop's time constant, or the capacitor keeps charging after the
* loop has settled and leaves a slow tail in the residue, worst at ss, 1.62 V, 85 C.
xnaop capt p2 outp outp sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider injects more charge and moves the output common mode at the residue instant
xpaop capt p2b outp outp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider injects more charge and moves the output common mode at the residue instant
xnaon cant p2 outn outn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wider injects more charge and moves the output common mode at the residue instant
xpaon cant p2b outn outn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wider injects more charge and moves the output common mode at the residue instant
xnasp capb p2 vcmfb vbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with the output side
xnasn canb p2 vcmfb vbp sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Pair a to VCM and vcmref, on in p1
xnacp capt p1 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpacp capt p1b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnacn cant p1 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpacn cant p1b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnarp capb p1 vcmref vbp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnarn canb p1 vcmref vbp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pair b to the outputs and the sense node, on in p1
xnbop cbpt p1 outp outp sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbop cbpt p1b outp outp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbon cbnt p1 outn outn sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbon cbnt p1b outn outn sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbsp cbpb p1 vcmfb vbp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbsn cbnb p1 vcmfb vbp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pair b to VCM and vcmref, on in p2
xnbcp cbpt p2 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbcp cbpt p2b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbcn cbnt p2 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbcn cbnt p2b vcm vcm sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnbrp cbpb p2 vcmref vbp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnbrn cbnb p2 vcmref vbp sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ota
