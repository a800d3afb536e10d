* OTA loop-gain runs, shared by the loop benches

* Amplify-state network
.include benches/mdac_amplify.inc

* Saturation replicas
* Each replica takes the gate, drain and bulk voltages of one OTA device against its source from node
* voltages, so that headroom reads the same on the drawn block, whose devices are renumbered. The
* replicas only sense, and load no OTA node.
.subckt replica_nfet drain gate source bulk w=1 l=1 nf=1
edrain d 0 drain source 1
egate g 0 gate source 1
ebulk b 0 bulk source 1
xm d g 0 b sky130_fd_pr__nfet_01v8 w={w} l={l} nf={nf} ad={0.145*w} as={0.145*w} pd={2*w} ps={2*w}
.ends replica_nfet
.subckt replica_pfet drain gate source bulk w=1 l=1 nf=1
edrain d 0 drain source 1
egate g 0 gate source 1
ebulk b 0 bulk source 1
xm d g 0 b sky130_fd_pr__pfet_01v8 w={w} l={l} nf={nf} ad={0.145*w} as={0.145*w} pd={2*w} ps={2*w}
.ends replica_pfet
.subckt replica_pfet_lvt drain gate source bulk w=1 l=1 nf=1
edrain d 0 drain source 1
egate g 0 gate source 1
ebulk b 0 bulk source 1
xm d g 0 b sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf={nf} ad={0.145*w} as={0.145*w} pd={2*w} ps={2*w}
.ends replica_pfet_lvt

* Inner OTA nets that this bench reads or breaks, labelled in the layout:
* vcmfb, cmgate (common-mode loop break), vcmref (sense node operating point),
* tail, fold1, fold2, up1, up2, vbn, vbp, vcp, vcn1, vcn2, bt1, bt2, rtail (headroom)
xrtail xota.tail otabias vdd vdd replica_pfet_lvt w=300 l=1 nf=30
xrpair1 xota.fold1 inp xota.tail xota.tail replica_pfet_lvt w=160 l=0.35 nf=16
xrpair2 xota.fold2 inn xota.tail xota.tail replica_pfet_lvt w=160 l=0.35 nf=16
xrsink1 xota.fold1 xota.vbn vss vss replica_nfet w=240 l=2 nf=16
xrsink2 xota.fold2 xota.vbn vss vss replica_nfet w=240 l=2 nf=16
xrncas1 outn xota.vcn1 xota.fold1 vss replica_nfet w=24 l=0.5 nf=2
xrncas2 outp xota.vcn2 xota.fold2 vss replica_nfet w=24 l=0.5 nf=2
xrpcas1 outn xota.vcp xota.up1 xota.up1 replica_pfet_lvt w=260 l=1 nf=12
xrpcas2 outp xota.vcp xota.up2 xota.up2 replica_pfet_lvt w=260 l=1 nf=12
xrtop1 xota.up1 xota.vbp vdd vdd replica_pfet w=424 l=4 nf=16
xrtop2 xota.up2 xota.vbp vdd vdd replica_pfet w=424 l=4 nf=16
xrcmfb1 xota.up1 xota.cmgate vdd vdd replica_pfet w=36 l=1 nf=4
xrcmfb2 xota.up2 xota.cmgate vdd vdd replica_pfet w=36 l=1 nf=4
xrboost1 xota.bt1 xota.vbn vss vss replica_nfet w=14 l=2 nf=1
xrboost2 xota.bt2 xota.vbn vss vss replica_nfet w=14 l=2 nf=1
xrbuffer xota.rtail otabias vdd vdd replica_pfet_lvt w=12 l=1 nf=1

.control
set noaskquit

* Operating point, power and headroom
op

* Keep the switch drive levels as strings
* alter takes no .param expression, so a level written as {vdd+0.8} would leave the source at 0 V.
let on_level = v(vdd)
let boost_level = v(vdd) + 0.8
set on_level = "$&on_level"
set boost_level = "$&boost_level"
let power_mw = -i(vdd) * v(vdd) * 1e3
let cm_offset_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let gcm = -i(vrreplica) / 0.1
set gcm = "$&gcm"
let margin = vector(16)
let margin[0] = abs(v(xrtail.d)) - abs(@m.xrtail.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[1] = abs(v(xrpair1.d)) - abs(@m.xrpair1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[2] = abs(v(xrpair2.d)) - abs(@m.xrpair2.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[3] = abs(v(xrsink1.d)) - abs(@m.xrsink1.xm.msky130_fd_pr__nfet_01v8[vdsat])
let margin[4] = abs(v(xrsink2.d)) - abs(@m.xrsink2.xm.msky130_fd_pr__nfet_01v8[vdsat])
let margin[5] = abs(v(xrncas1.d)) - abs(@m.xrncas1.xm.msky130_fd_pr__nfet_01v8[vdsat])
let margin[6] = abs(v(xrncas2.d)) - abs(@m.xrncas2.xm.msky130_fd_pr__nfet_01v8[vdsat])
let margin[7] = abs(v(xrpcas1.d)) - abs(@m.xrpcas1.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[8] = abs(v(xrpcas2.d)) - abs(@m.xrpcas2.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin[9] = abs(v(xrtop1.d)) - abs(@m.xrtop1.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin[10] = abs(v(xrtop2.d)) - abs(@m.xrtop2.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin[11] = abs(v(xrcmfb1.d)) - abs(@m.xrcmfb1.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin[12] = abs(v(xrcmfb2.d)) - abs(@m.xrcmfb2.xm.msky130_fd_pr__pfet_01v8[vdsat])
let margin[13] = abs(v(xrboost1.d)) - abs(@m.xrboost1.xm.msky130_fd_pr__nfet_01v8[vdsat])
let margin[14] = abs(v(xrboost2.d)) - abs(@m.xrboost2.xm.msky130_fd_pr__nfet_01v8[vdsat])
let margin[15] = abs(v(xrbuffer.d)) - abs(@m.xrbuffer.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom_mv = vecmin(margin) * 1e3
set headroom_mv = "$&headroom_mv"
set power_mw = "$&power_mw"
set cm_offset_mv = "$&cm_offset_mv"

* Tian double injection
* Each loop takes two runs, a voltage vz in series at the break and then a current into its return
* side. With Tv = -v(return)/v(forward) and Ti = i(return)/i(forward), the loop gain is
* T = (Tv Ti - 1) / (Tv + Ti + 2).

* Amplify state, feedback factor one half
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 10 10g
set voltage_plot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
ac dec 20 10 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0
let tv = -({$voltage_plot}.v(xp) - {$voltage_plot}.v(xn)) / ({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let ir = -i(vzp) - i(vzn)
let ti = (1 - ir) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
wrdata loop_half.txt loop_db loop_deg
meas ac ugf_half when loop_db=0 fall=1
meas ac phase_half find loop_deg at=ugf_half
let ugf_half_mhz = ugf_half / 1e6
let pm_half_deg = 180 + phase_half
let gain = ({$voltage_plot}.v(outp) - {$voltage_plot}.v(outn)) / ({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let gain_half_db = db(gain[0])
set ugf_half_mhz = "$&ugf_half_mhz"
set pm_half_deg = "$&pm_half_deg"
set gain_half_db = "$&gain_half_db"

* Feedback factor, loop gain over OTA gain at 1 MHz
* There the bench resistors no longer count and the OTA's own pole is well below.
let gain_db = db(gain)
meas ac loop_half_1mhz find loop_db at=1e6
meas ac gain_half_1mhz find gain_db at=1e6
let beta_half = exp((loop_half_1mhz - gain_half_1mhz) / 20 * ln(10))
set beta_half = "$&beta_half"

* Static transfer in the amplify state, for the model
dc vtarget -0.5 0.5 0.05
let vout_dc = v(outp) - v(outn)
let vid_dc = v(inp) - v(inn)
wrdata transfer.txt vout_dc vid_dc

* Common-mode loop, amplify state
alter @icmv[acmag] = $gcm
ac dec 20 10 10g
set voltage_plot = $curplot
alter @icmv[acmag] = 0
alter @icmi[acmag] = 1
ac dec 20 10 10g
alter @icmi[acmag] = 0
let tv = -{$voltage_plot}.v(xota.vcmfb) / ({$voltage_plot}.v(xota.vcmfb) + 1)
let ir = (v(xota.vcmfb) - v(xota.cmgate)) * $gcm
let ti = (1 - ir) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_cm_amplify when loop_db=0 fall=1
meas ac phase_cm_amplify find loop_deg at=ugf_cm_amplify
let pm_cm_amplify_deg = 180 + phase_cm_amplify
let ugf_cm_amplify_mhz = ugf_cm_amplify / 1e6
set pm_cm_amplify_deg = "$&pm_cm_amplify_deg"
set ugf_cm_amplify_mhz = "$&ugf_cm_amplify_mhz"

* Move the Cs halves from the references to the outputs
alter vghold dc = $boost_level
alter vgdacp dc = 0
alter vgdacn dc = 0

* Hold state, unity feedback
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 10 10g
set voltage_plot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
ac dec 20 10 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0
let tv = -({$voltage_plot}.v(xp) - {$voltage_plot}.v(xn)) / ({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let ir = -i(vzp) - i(vzn)
let ti = (1 - ir) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_unity when loop_db=0 fall=1
meas ac phase_unity find loop_deg at=ugf_unity
let ugf_unity_mhz = ugf_unity / 1e6
let pm_unity_deg = 180 + phase_unity
let gain = ({$voltage_plot}.v(outp) - {$voltage_plot}.v(outn)) / ({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let gain_unity_db = db(gain[0])
set ugf_unity_mhz = "$&ugf_unity_mhz"
set pm_unity_deg = "$&pm_unity_deg"
set gain_unity_db = "$&gain_unity_db"
let gain_db = db(gain)
meas ac loop_unity_1mhz find loop_db at=1e6
meas ac gain_unity_1mhz find gain_db at=1e6
let beta_unity = exp((loop_unity_1mhz - gain_unity_1mhz) / 20 * ln(10))
set beta_unity = "$&beta_unity"

* Common-mode loop, hold state
alter @icmv[acmag] = $gcm
ac dec 20 10 10g
set voltage_plot = $curplot
alter @icmv[acmag] = 0
alter @icmi[acmag] = 1
ac dec 20 10 10g
alter @icmi[acmag] = 0
let tv = -{$voltage_plot}.v(xota.vcmfb) / ({$voltage_plot}.v(xota.vcmfb) + 1)
let ir = (v(xota.vcmfb) - v(xota.cmgate)) * $gcm
let ti = (1 - ir) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_cm_hold when loop_db=0 fall=1
meas ac phase_cm_hold find loop_deg at=ugf_cm_hold
let pm_cm_hold_deg = 180 + phase_cm_hold
let ugf_cm_hold_mhz = ugf_cm_hold / 1e6
set pm_cm_hold_deg = "$&pm_cm_hold_deg"
set ugf_cm_hold_mhz = "$&ugf_cm_hold_mhz"

* Hold the output at the edge of the swing, 0.25 V on each side
alter vtarget dc = 0.5

* Hold state at the swing edge
alter @vzp[acmag] = 0.5
alter @vzn[acmag] = 0.5
ac dec 20 10 10g
set voltage_plot = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @iip[acmag] = 0.5
alter @iin[acmag] = 0.5
ac dec 20 10 10g
alter @iip[acmag] = 0
alter @iin[acmag] = 0
let tv = -({$voltage_plot}.v(xp) - {$voltage_plot}.v(xn)) / ({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let ir = -i(vzp) - i(vzn)
let ti = (1 - ir) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_edge when loop_db=0 fall=1
meas ac phase_edge find loop_deg at=ugf_edge
let ugf_edge_mhz = ugf_edge / 1e6
let pm_edge_deg = 180 + phase_edge
let gain = ({$voltage_plot}.v(outp) - {$voltage_plot}.v(outn)) / ({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
let gain_edge_db = db(gain[0])
set ugf_edge_mhz = "$&ugf_edge_mhz"
set pm_edge_deg = "$&pm_edge_deg"
set gain_edge_db = "$&gain_edge_db"

* Sampling state, p1 on, outputs shorted, Cs, Cf and the next stage off
alter vtarget dc = 0
alter vp1 dc = $on_level
alter vp1b dc = 0
alter vp2 dc = 0
alter vp2b dc = $on_level
alter vgshort dc = $boost_level
alter vgcf dc = 0
alter vghold dc = 0
alter vgns dc = 0
alter vgnsb dc = 0

* Common-mode loop, sampling state
alter @icmv[acmag] = $gcm
ac dec 20 10 10g
set voltage_plot = $curplot
alter @icmv[acmag] = 0
alter @icmi[acmag] = 1
ac dec 20 10 10g
alter @icmi[acmag] = 0
let tv = -{$voltage_plot}.v(xota.vcmfb) / ({$voltage_plot}.v(xota.vcmfb) + 1)
let ir = (v(xota.vcmfb) - v(xota.cmgate)) * $gcm
let ti = (1 - ir) / ir
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_cm_sample when loop_db=0 fall=1
meas ac phase_cm_sample find loop_deg at=ugf_cm_sample
let pm_cm_sample_deg = 180 + phase_cm_sample
let ugf_cm_sample_mhz = ugf_cm_sample / 1e6
set pm_cm_sample_deg = "$&pm_cm_sample_deg"
set ugf_cm_sample_mhz = "$&ugf_cm_sample_mhz"

* Report
let gains = vector(2)
let gains[0] = $gain_half_db
let gains[1] = $gain_edge_db
let dc_gain_db = vecmin(gains)
let phases = vector(3)
let phases[0] = $pm_cm_amplify_deg
let phases[1] = $pm_cm_hold_deg
let phases[2] = $pm_cm_sample_deg
let cm_pm_deg = vecmin(phases)
echo gain_center_db = $gain_half_db
echo gain_edge_db = $gain_edge_db
echo ugf_cm_amplify_mhz = $ugf_cm_amplify_mhz
echo ugf_cm_hold_mhz = $ugf_cm_hold_mhz
echo ugf_cm_sample_mhz = $ugf_cm_sample_mhz
echo pm_cm_amplify_deg = $pm_cm_amplify_deg
echo pm_cm_hold_deg = $pm_cm_hold_deg
echo pm_cm_sample_deg = $pm_cm_sample_deg
echo cm_offset_mv = $cm_offset_mv
print dc_gain_db cm_pm_deg
echo pm_half_deg = $pm_half_deg
echo pm_unity_deg = $pm_unity_deg
echo ugf_half_mhz = $ugf_half_mhz
echo ugf_unity_mhz = $ugf_unity_mhz
echo headroom_mv = $headroom_mv
echo beta_half = $beta_half
echo beta_unity = $beta_unity
echo power_mw = $power_mw
.endc
