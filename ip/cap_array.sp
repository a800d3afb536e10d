* MDAC capacitor array

.subckt cap_array xp xn tfp tap tbp tfn tan tbn vss

* Unit 0.25 pF, w = l = 11.03 um at 2 fF/um2; Cf two units, Cs two half units
* Each unit is its own instance so it draws its own mismatch; top plate (c0) on the summing node
xcfp1 xp tfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp2 xp tfp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcap xp tap sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbp xp tbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn1 xn tfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2 xn tfn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcan xn tan sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcbn xn tbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Bottom plate to substrate
* About 4 fF a unit (metal3 over field) plus routing
cwtfp tfp vss 12f
cwtap tap vss 8f
cwtbp tbp vss 8f
cwtfn tfn vss 12f
cwtan tan vss 8f
cwtbn tbn vss 8f
.ends cap_array
