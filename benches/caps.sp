Benhold capacitor array

* Summing nodes held at AC ground; each top-plate group driven in turn
vxp xp 0 0
vxn xn 0 0
vtf tfp 0 dc 0 ac 1
vta tap 0 dc 0 ac 0
vtb tbp 0 dc 0 ac 0
vnf tfn 0 0
vna tan 0 0
vnb tbn 0 0
xdut xp xn tfp tap tbp tfn tan tbn 0 cap_array

.control
set wr_singlescale
ac lin 1 1meg 1meg
let cf_ff = 1e15 * mag(i(vxp)) / (2 * pi * 1e6)
alter vtf acmag = 0
alter vta acmag = 1
alter vtb acmag = 1
ac lin 1 1meg 1meg
let cs_ff = 1e15 * mag(i(vxp)) / (2 * pi * 1e6)
let cf_ff = ac1.cf_ff
let ratio = cs_ff / cf_ff
print cf_ff cs_ff ratio
.endc
.end
