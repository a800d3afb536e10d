Stage noise from .noise

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vbiasdd biasdd 0 {vdd}
iref biasdd ibin 20u
xbias ibin otabias delaybias biasdd vss bias

* Amplify state, feedback factor one half
.include benches/mdac_amplify.inc

* Residue as the next stage samples it, the mean of its two capacitors a side
bresidue residue 0 v = (v(nsptopa) + v(nsptopb) - v(nsntopa) - v(nsntopb)) / 2

* Input at 0.8 V common mode, 25 ohm a side
vsourcep sourcep 0 dc 0.8 ac 1
vsourcen sourcen 0 dc 0.8 ac 0
rsourcep sourcep sinp 25
rsourcen sourcen sinn 25

* Sampling state, p1 and p1e on, every other switch off
vsvcmx svcmx0 0 0.35
rsvcmx svcmx0 svcmx 10
vsout sout 0 0.8
vsvrefp svrefp 0 1.05
vsvrefn svrefn 0 0.55
xsample sinp sinn sxp sxn sout sout svcmx svrefp svrefn
+ vdd vss vdd vss vdd vss vdd
+ vss vdd vss vdd vss vdd vss vdd vdd vss mdac

* Charge the boost capacitors of the closed switches
* Their charge has no DC path, so a source holds each at vdd. In the stage charge sharing leaves it a
* few percent lower, which moves the switch resistance but not the sampled kT/C.
vboostfp xsample.xsfp.top xsample.xsfp.bottom {vdd}
vboostap xsample.xsap.top xsample.xsap.bottom {vdd}
vboostbp xsample.xsbp.top xsample.xsbp.bottom {vdd}
vboostfn xsample.xsfn.top xsample.xsfn.bottom {vdd}
vboostan xsample.xsan.top xsample.xsan.bottom {vdd}
vboostbn xsample.xsbn.top xsample.xsbn.bottom {vdd}
vboostrs xsample.xrs.top xsample.xrs.bottom {vdd}

* Sampled charge over Cs + Cf, differential
* Cf has two units and each Cs half one, so the top plates are weighted 2:1:1.
bcharge charge 0 v = (2 * v(xsample.tfp) + v(xsample.tap) + v(xsample.tbp)) / 4 - v(sxp)
+ - (2 * v(xsample.tfn) + v(xsample.tan) + v(xsample.tbn)) / 4 + v(sxn)

* Poly resistor, for its noise
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po_0p35 l=10
ircheck 0 rcheck dc 1u ac 1

* Circuit temperature in kelvin
btemperature kelvin 0 v = temper + 273.15

.control
set noaskquit

* Read the operating point
op
let kt = 1.380649e-23 * v(kelvin)
let resistance = v(rcheck) / 1u
set kt = "$&kt"
set resistance = "$&resistance"

* Read each side's sampling capacitance from the current into VCMX at 1 kHz
* The extracted MDAC renumbers its capacitors, so the bench measures them instead of reading the instances.
ac lin 1 1k 1k
let sample_p = abs(imag(i(vsvcmx))) / (2 * pi * 1e3)
set sample_p = "$&sample_p"
alter vsourcep acmag = 0
alter vsourcen acmag = 1
ac lin 1 1k 1k
let sample_n = abs(imag(i(vsvcmx))) / (2 * pi * 1e3)
alter vsourcep acmag = 1
alter vsourcen acmag = 0
let ktc_ideal = sqrt($kt / $sample_p + $kt / sample_n)
let csample_pf = ($sample_p + sample_n) / 2 * 1e12
set ktc_ideal = "$&ktc_ideal"
set csample_pf = "$&csample_pf"

* Estimate only
* ngspice has no periodic noise analysis. The sampled noise and the amplify-phase noise come from
* two stationary .noise runs, one for each switch state, and are added in power.

* Sample, the charge frozen when the bottom plate opens
noise v(charge) vsourcep dec 20 1k 1t
let ktc = onoise_total
set ktc = "$&ktc"

* Amplify, every stage device but the next stage's own switches
* Their noise is the next stage's kT/C, so their share, from the device summary, is taken out in power.
noise v(residue) vzp dec 20 1k 1t 1
let nextstage = onoise_total.m.xnspa.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xnspb.msky130_fd_pr__nfet_01v8_lvt^2
let nextstage = nextstage + onoise_total.m.xnsna.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xnsnb.msky130_fd_pr__nfet_01v8_lvt^2
let amplify = sqrt(onoise_total^2 - nextstage)
set amplify = "$&amplify"

* Compare the poly resistor with 4kTR over a flat 1 MHz band
noise v(rcheck) ircheck lin 2 1meg 2meg
let resistor = onoise_total
set resistor = "$&resistor"

* Add in power
* The kit's nfet model gives a switch at VDS = 0 less noise than 4kT times its on-resistance, so the
* sampled noise reads about 15 % under kT/C in power. The totals take the larger of the two.
setplot const
let ktc_input_uv = $ktc * 1e6
let ktc_ideal_uv = $ktc_ideal * 1e6
let ota_residue_uv = $amplify * 1e6
let ota_input_uv = ota_residue_uv / 2
let sampled = vector(2)
let sampled[0] = ktc_input_uv
let sampled[1] = ktc_ideal_uv
let noise_input_uv = sqrt(vecmax(sampled)^2 + ota_input_uv^2)
let noise_residue_uv = 2 * noise_input_uv
let snr_db = 20 * log10(0.5 / sqrt(2) / (noise_input_uv * 1e-6))
let resistor_noise_ratio = $resistor^2 / 1e6 / (4 * $kt * $resistance)

* Report
echo csample_pf = $csample_pf
print ktc_input_uv ktc_ideal_uv ota_residue_uv ota_input_uv
print noise_input_uv noise_residue_uv snr_db resistor_noise_ratio
.endc
.end
