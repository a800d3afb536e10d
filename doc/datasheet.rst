Benhold stage 1 datasheet
=========================

Benhold is the first stage of a 10-bit, 10 MS/s pipelined ADC on SKY130, delivered as a hard macro for a direct-IF subsampling receiver. It resolves 1.5 bits and passes a residue of twice its input, less the decision times the reference, to the next stage. The stage has no front-end sample-and-hold. After it samples the input, the MDAC holds the input at unity feedback, with Cs and Cf both around the OTA, for a trimmed delay Δt. The two strong-arm comparators of the flash are strobed on that held output, so they see the same sample as the MDAC, and then Cs switches to the references that the decision selects and the output settles to the residue.

.. code-block:: text

               p1 (bootstrapped)        p2:   Cf top plate to OUT
    INP/INN ──[boot]──── Cf ───┐        hold: Cs halves to OUT
              [boot]──── Csa ──┤        dac:  each Cs half to VREFP or VREFN
              [boot]──── Csb ──┤
                               X ──[ OTA + SC CMFB ]── OUTP/OUTN ── next stage (samples on P2, P2E)
                 p1e: X to VCMX│                    │
                                                    └── flash: ladder + 2 strong-arm
    CLK, TRIM[2:0] ── phase_gen (non-overlap, Δt delay) ── p1 p1e p2 p2e hold strobe dac
    IBIAS ── bias ── OTA, Δt delay                         DHI, DLO ── latches ── DAC selects

The residue is Vres = 2·Vin − D·Vref, with D in {−1, 0, +1} and Vref = 0.5 V. The input full scale is 1 Vpp differential. A 9-bit back end that quantises the residue over ±Vref and adds 256·(D + 1) to its code gives the 10-bit output.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - input
     - analog input, common mode 0.8 V, 1 Vpp differential full scale
   * - OUTP, OUTN
     - output
     - residue, read as P2E falls through 90 % of the supply
   * - VREFP, VREFN
     - reference
     - 1.05 V and 0.55 V
   * - VCM, VCMX
     - reference
     - 0.8 V output common mode, 0.35 V summing node while sampling
   * - IBIAS
     - input
     - 20 µA into the macro
   * - CLK
     - input
     - 10 MHz sample clock, 50 % duty, high while sampling
   * - TRIM[2:0]
     - input
     - static Δt trim code
   * - DHI, DLO
     - output
     - flash decisions, thermometer code, to be sampled when P2E falls
   * - P1, P2, P2E
     - output
     - buffered phases for the next stage; P2E falls at its sampling instant

The decision latches are preset to D = 0 while sampling. A comparator that decides after the dac edge moves DHI, DLO and the DAC selects together, so the code that you read when P2E falls always matches the residue.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Junction temperature
     - −40 to 85 C
   * - Sample rate
     - 10 MS/s, CLK 50 % duty
   * - Input and output common mode
     - 0.8 V
   * - References
     - VREFP 1.05 V, VREFN 0.55 V, VCMX 0.35 V, each from a source of at most 10 Ω
   * - Input source
     - 25 Ω on each side
   * - Load
     - the next stage's sampling network, 0.25 + 0.25 pF on each side, sampled on P2 and P2E
   * - Bias
     - 20 µA into IBIAS

Timing
------

CLK high is the sampling phase. The bottom-plate switch opens on p1e, a little after CLK falls, and sets the sampling instant. The hold starts when p2 rises, the comparators are strobed Δt later, the DAC switches close t_dec after the strobe, and the residue is read when P2E falls, as it crosses 90 % of the supply, about 0.3 to 1.2 ns before the feedback capacitor opens at the end of p2. Later in the P2E edge the next stage's bottom-plate switches inject their charge and move the output common mode by several millivolts.

Δt is timed from the CLK high time by a ratio of MIM capacitors, so it barely moves with process, supply or temperature. The table gives Δt for each code from the ``phase_gen`` bench (``signoff sim signoff/benhold.toml model --corner typical,slow,fast``, which runs that bench at each corner, on commit 90ce957).

.. list-table::
   :header-rows: 1

   * - TRIM code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Δt at typical, ns
     - 6.98
     - 11.15
     - 15.33
     - 19.39
     - 23.44
     - 27.44
     - 31.48
     - 35.44
   * - Δt at slow, ns
     - 6.83
     - 11.01
     - 15.19
     - 19.25
     - 23.32
     - 27.32
     - 31.37
     - 35.34
   * - Δt at fast, ns
     - 7.15
     - 11.27
     - 15.41
     - 19.44
     - 23.52
     - 27.49
     - 31.52
     - 35.46

From the same runs, t_dec is 1.50, 2.14 and 1.21 ns, the non-overlap of p1 and p2 is 1.35, 2.35 and 0.92 ns, and P2E leads the opening of the feedback capacitor by 0.66, 1.19 and 0.43 ns at typical, slow and fast.

The trim code is chosen once for each process at 27 C and 1.8 V, as the centre of the longest run of passing codes. Every process window holds at least three codes and leaves a passing code on each side of the chosen one (page "Trim", section "Windows and codes"). The tt window reaches code 0, the end of the range, because even the shortest Δt settles the hold at tt, so its true lower end is not known.

.. list-table::
   :header-rows: 1

   * - Process
     - tt
     - ss
     - ff
     - sf
     - fs
   * - Passing window
     - 0 to 5
     - 1 to 5
     - 2 to 6
     - 1 to 6
     - 2 to 5
   * - TRIM code
     - 2
     - 3
     - 4
     - 3
     - 3

Each of the 40 mismatch dice of ss was searched the same way: 26 trimmed at code 3 and 14 at code 4.

Performance
-----------

Runs: the transistor figures and the model rows come from ``bash .ci/run`` in a clean clone of commit aed0543 on 2026-12-23 (``signoff run`` on ``signoff/benhold.toml``, ``signoff/mdac.toml`` and ``signoff/ota.toml``), whose circuits, layouts and benches are those of this datasheet. The OTA and the MDAC are extracted from their layouts in every bench, and the other blocks are simulated from their schematics. The model rows come from the model bench in that run, and the phase-generator rows from the ``phase_gen`` bench. Each corner runs its own process's trim code (2, 3 and 4), each mismatch sample the code recorded for its die. The limits are those of the specification, or of the project where the specification names none.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Source
   * - Residue error, ramp, read as P2E crosses 90 % of the supply, after up to 20 mV of offset is removed
     - ≤ 1.0 mV
     - 0.27 mV
     - 0.25 mV
     - 0.30 mV
     - MDAC and OTA extracted
   * - Decision error, ramp, input-referred
     - ≤ 60 mV
     - 10 mV
     - 10 mV
     - 10 mV
     - MDAC and OTA extracted
   * - Residue error from the tenth conversion after power-up
     - ≤ 1.0 mV
     - 0.23 mV
     - 0.28 mV
     - 0.24 mV
     - MDAC and OTA extracted
   * - SFDR of the held output at the strobe, 12.03125 MHz, 64 samples
     - ≥ 64 dB
     - 89.4 dB
     - 94.9 dB
     - 101.7 dB
     - MDAC and OTA extracted
   * - Mismatch samples within 2.0 mV at 1.62 V, ss, 0 C, each at its die's code
     - ≥ 38 of 40
     - 
     - 40 of 40
     - 
     - MDAC and OTA extracted
   * - The same at -40 C (stretch)
     - ≥ 38 of 40
     - 
     - 40 of 40
     - 
     - MDAC and OTA extracted
   * - Mismatch samples deciding right at ±0.185 and ±0.065 V, 0 C
     - ≥ 38 of 40
     - 
     - 40 of 40
     - 
     - MDAC and OTA extracted
   * - Sigma of the common mode at the strobe under mismatch, 0 C
     - ≤ 5 mV
     - 
     - 2.48 mV
     - 
     - MDAC and OTA extracted
   * - OTA DC gain at the swing edge
     - ≥ 70 dB
     - 74.7 dB
     - 71.8 dB
     - 72.3 dB
     - extracted
   * - Phase margin at β ½
     - ≥ 60°
     - 83.6°
     - 88.3°
     - 79.7°
     - extracted
   * - Phase margin at β 1, in the stage's feedback network
     - ≥ 45°
     - 79.2°
     - 79.6°
     - 76.2°
     - extracted
   * - Phase margin at β 1, OTA alone, IBIAS from the testbench
     - ≥ 45°
     - 79.0°
     - 79.6°
     - 75.7°
     - extracted
   * - CMFB phase margin
     - ≥ 45°
     - 71.6°
     - 68.5°
     - 72.6°
     - extracted
   * - Loop crossover at β ½
     - ≥ 60 MHz
     - 78 MHz
     - 92 MHz
     - 72 MHz
     - extracted
   * - Least OTA VDS margin
     - ≥ 100 mV
     - 136 mV
     - 164 mV
     - 102 mV
     - extracted
   * - OTA output common-mode offset sigma, 20 samples
     - ≤ 5 mV
     - 
     - 3.50 mV
     - 
     - extracted
   * - Output common mode at the strobe, ramp and sine
     - ≤ 15 mV
     - 5.9 and 5.6 mV
     - 3.4 and 3.4 mV
     - 6.4 and 6.0 mV
     - MDAC and OTA extracted
   * - Output common mode at the residue instant, as P2E crosses 90 % of the supply, ramp and sine
     - ≤ 10 mV
     - 3.6 and 3.4 mV
     - 4.9 and 4.5 mV
     - 2.7 and 3.3 mV
     - MDAC and OTA extracted
   * - Flash threshold error, common mode at VCM and VCM ± 30 mV
     - ≤ 10 mV
     - 0.36 mV
     - 0.41 mV
     - 0.38 mV
     - schematic
   * - Comparator offset sigma behind the threshold capacitors, 30 samples
     - ≤ 6 mV
     - 3.99 mV
     - 3.91 mV
     - 4.06 mV
     - schematic
   * - Nominal Cs/Cf of the drawn array against the schematic's, through the MDAC's own switches (project row)
     - within 0.05 %
     - 0.008 %
     - 0.006 %
     - 0.009 %
     - MDAC extracted
   * - Cs/Cf sigma over mean, 30 samples
     - ≤ 0.15 %
     - 0.025 %
     - 
     - 
     - MDAC extracted
   * - Smallest Δt step between codes
     - ≥ 0.5 ns
     - 3.96 ns
     - 3.97 ns
     - 3.94 ns
     - schematic
   * - P2E lead on the feedback capacitor's opening
     - ≥ 0.3 ns
     - 0.65 ns
     - 1.19 ns
     - 0.43 ns
     - schematic
   * - Non-overlap of p1 and p2
     - ≥ 0.7 ns
     - 1.35 ns
     - 2.35 ns
     - 0.92 ns
     - schematic
   * - Power while converting
     - ≤ 3.0 mW
     - 1.87 mW
     - 
     - 
     - MDAC and OTA extracted
   * - Model residue error against the transistors' (agreement)
     - ≤ 0.3 mV
     - 0.007 mV
     - 0.026 mV
     - 0.030 mV
     - model, and transistors with the MDAC and OTA extracted
   * - Largest per-conversion difference of the two residue errors
     - ≤ 0.3 mV
     - 0.069 mV
     - 0.026 mV
     - 0.112 mV
     - model, and transistors with the MDAC and OTA extracted
   * - Model residue error
     - ≤ 1.0 mV
     - 0.27 mV
     - 0.22 mV
     - 0.33 mV
     - model
   * - Transistor residue error on the model's record
     - 
     - 0.27 mV
     - 0.25 mV
     - 0.30 mV
     - MDAC and OTA extracted
   * - Model SNDR, 1024 samples at 12.04 MHz, noise estimate included (stretch)
     - ≥ 57 dB
     - 59.9 dB
     - 60.6 dB
     - 59.1 dB
     - model

The OTA layout and the MDAC layout, with its three bootstrapped switch cells, are clean in KLayout's and Magic's DRC and match their schematics in Netgen (``signoff run signoff/ota.toml`` and ``signoff run signoff/mdac.toml``, SIGNOFF PASS). The MDAC's own configuration also holds the Cs/Cf sigma of the drawn array and its nominal ratio against the schematic's (page "Block figures", sections "Capacitor array" and "MDAC layout"). Every planted fault is caught: the lower taps copied in the flash (``flash_threshold``), the p2e driver fed from the stretched phase (``p2e_lead``), the four Cs units typed 11.13 µm long in the MDAC's schematic and layout alike (``model_residue``), the same units drawn 11.13 µm long in the layout alone, which LVS accepts because it allows 1 % on a device's size (``nominal_ratio`` of the MDAC's configuration), and the OTA's gate vias left out of the layout (LVS).

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise is an estimate from two stationary ``.noise`` runs, added in power. The sampled noise is the noise charge on Cs and Cf with the input and bottom-plate switches on. The amplify-phase noise is that of every stage device at feedback factor one half, read on the next stage's capacitors, less the next stage's own switches, whose noise is its own kT/C. The kit's nfet model gives a switch at zero drain-source voltage about 15 % less noise power than 4kT times its on-resistance, so the sampled figure reads under kT/C, and the totals take the larger of the two. The kit's res_high_po resistors make their 4kTR noise in ``.noise`` (ratio to 4kTR 1.000 at each corner).

Run: ``signoff sim signoff/benhold.toml noise --corner typical,slow,fast`` on commit 939b57b, with the MDAC and the OTA extracted. Every figure is an estimate, rms and differential. The bench measures the sampling capacitance from the current that the input drives into VCMX at 1 kHz, which includes the plates' extracted coupling to the summing node (about 13 fF a unit).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Sampling capacitance a side, measured at 1 kHz, pF
     - 1.051
     - 1.185
     - 0.926
   * - Sampled kT/C, from .noise, µV
     - 81.1
     - 67.4
     - 94.8
   * - kT/C of the sampling capacitance, µV
     - 88.8
     - 73.7
     - 103.4
   * - Amplify phase, at the residue, µV
     - 394
     - 306
     - 521
   * - Amplify phase, input-referred, µV
     - 197
     - 153
     - 261
   * - Total, input-referred, µV
     - 216
     - 170
     - 280
   * - Total, at the residue, µV
     - 432
     - 340
     - 561
   * - SNR against a full-scale sine, dB
     - 64.3
     - 66.4
     - 62.0

The OTA's folding sinks give about half of the amplify-phase noise power and the gain boosters about a sixth, so the total is above the 130 µV of the noise budget in "Benhold stage 1 architecture", section "Budgets". The real-number model adds the total input-referred figure of its corner to every sample it takes, from a fixed seed, when it converts a sine.

Real-number model
-----------------

The SystemVerilog model in ``model/`` runs in Icarus (``iverilog -g2012``). It samples the input through the input network's time constant onto the plates, freezes them when the bottom-plate switch really opens, which is 40 to 64 ps before p1e crosses half the supply, and adds the bottom-plate switch's charge, holds it at unity feedback over Δt in a two-pole loop with a saturating input stage, strobes two comparators whose thresholds and regeneration come from the flash and comparator benches (a comparator that has not decided by the dac edge leaves D = 0 until it does), then forms the residue from the charge on the summing node with the measured Cs/Cf, the reference less the ladder's drop across its source, the reference settling, and the OTA's static transfer, offset and compression included. After each step of the amplify target the output also lags by a slow tail that the step bench fits and the loop's two poles do not give. The residue is read when P2E falls, and an ideal 9-bit back end with the 1.5-bit correction gives the 10-bit code.

The model bench (``model``) runs the block benches (``ota_loop``, ``caps``, ``sampling``, ``sampling_delay``, ``switches``, ``noise``, ``comparator``, ``phase_gen`` at the process's code, ``ota_step`` and ``flash``) at its corner on the sign-off netlist, writes the model's parameters into its run folder, and converts the same 12-conversion record on the model and on the transistors. It prints both residue errors, their difference (the specification's agreement row) and the largest per-conversion difference of the two residue errors, each after its own offset is removed, which a project row holds to 0.3 mV as well. An ideal model, whose error is zero, would differ by the transistors' own residue error, 0.25 to 0.30 mV in the clean-clone run of commit aed0543, and miss that row at every corner.

The model's parameters at each corner:

Run: ``make model-spectra`` on commit ebe6c28, which writes these parameters into each corner's run folder.

.. list-table::
   :header-rows: 1

   * - Parameter (block bench)
     - typical
     - slow
     - fast
   * - Cs/Cf (``caps``)
     - 1.0000
     - 1.0000
     - 1.0000
   * - Feedback factor, amplify (``ota_loop``)
     - 0.401
     - 0.422
     - 0.378
   * - Feedback factor, hold (``ota_loop``)
     - 0.729
     - 0.780
     - 0.676
   * - Loop crossover, amplify, MHz (``ota_loop``)
     - 92
     - 113
     - 82
   * - Loop crossover, hold, MHz (``ota_loop``)
     - 192
     - 236
     - 161
   * - Phase margin, amplify, degrees (``ota_loop``)
     - 85.0
     - 84.9
     - 81.6
   * - Phase margin, hold, degrees (``ota_loop``)
     - 75.8
     - 73.3
     - 75.5
   * - OTA DC gain at zero output, from its static transfer (``ota_loop``)
     - 8265
     - 9709
     - 6327
   * - OTA compression, the extra input at 0.5 V output over the linear part (``ota_loop``)
     - 13.8 %
     - 35.6 %
     - 13.2 %
   * - Slow tail share and time constant, ns (``ota_step``)
     - 0.68, 2.85
     - 0.43, 3.57
     - none (the step rings)
   * - Input-stage linear range, mV (``ota_step`` slew)
     - 152
     - 133
     - 127
   * - DAC reference difference, mV (``flash`` ladder current)
     - 499.80
     - 499.82
     - 499.79
   * - Reference settling time constant, ps (``switches``, ``caps``)
     - 56
     - 74
     - 46
   * - Input tracking time constant, ps (``switches``, ``caps``)
     - 111
     - 139
     - 99
   * - Injection, input-referred gain error, ppm (``sampling``)
     - -51
     - -32
     - -55
   * - Upper and lower thresholds, mV (``flash``)
     - 125.35, 125.35
     - 124.59, 124.59
     - 125.37, 125.37
   * - Decision at 1 mV and regeneration constant, ps (``comparator``, ``flash``)
     - 605, 71
     - 899, 351
     - 526, 77
   * - Δt at the process's code, ns (``phase_gen``)
     - 19.39
     - 19.26
     - 23.54
   * - Noise, input-referred, µV (``noise``)
     - 217
     - 171
     - 282

The model's figures against the transistors are in the performance table above. In the run of the performance table the largest per-conversion difference comes at fast, at +-0.49 V, where the residue lies at the edge of the swing (transistors -0.172 and +0.160 mV, model -0.060 and +0.060 mV); its cause was not traced.

The model's dynamic and static figures at each corner come from ``make model-spectra``, which runs the model bench at the three corners and then converts, on each corner's parameters, 1024 samples of a 0.49 V sine at the odd cycle count nearest to 12.03125, 29.5 and 70 MHz, and a ramp of 16 conversions a code for the code histogram. Every sine carries the noise estimate. These are model figures.

Run: ``make model-spectra`` on the model of commit d4f3bee, model figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - SNDR at 12.04102 MHz (1233 cycles), dB
     - 59.65
     - 60.33
     - 58.92
   * - SFDR at 12.04102 MHz, dB
     - 78.55
     - 75.81
     - 74.23
   * - SNDR at 29.50195 MHz (3021 cycles), dB
     - 59.77
     - 60.19
     - 59.04
   * - SFDR at 29.50195 MHz, dB
     - 77.82
     - 76.20
     - 77.77
   * - SNDR at 70.00977 MHz (7169 cycles), dB
     - 59.72
     - 60.55
     - 58.57
   * - SFDR at 70.00977 MHz, dB
     - 77.03
     - 76.64
     - 75.44
   * - ENOB at 12.04102 MHz, bits
     - 9.62
     - 9.73
     - 9.50
   * - Worst DNL, LSB
     - 0.18
     - 0.31
     - 0.24
   * - Worst INL, LSB
     - 0.18
     - 0.23
     - 0.19
   * - Missing codes
     - 0
     - 0
     - 0

The SNDR follows the noise estimate of each corner: an ideal 10-bit quantiser of the same sine gives 61.8 dB, and the noise of 170 to 282 µV takes 1.7 to 3.2 dB off it. The code histogram has a resolution of 1/16 LSB, so a DNL under about 0.1 LSB cannot be told from zero.

The model and the transistors on an IF input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-if`` converts a 69.84 MHz sine (447 cycles in 64 conversions, 0.49 V, after one warm-up conversion) on the whole stage and on the model at the three corners, each model on the parameters that its corner's block benches give. Each side's residue is fitted to the source sine with its own input gain, delay and offset, and the largest per-conversion difference of the two residues is the figure that the project holds to 0.3 mV. The delay is taken from the fall of p1e at half the supply. The model opens the bottom plates at the p1e fall plus -47, -64 and -40 ps at typical, slow and fast, from the ``sampling_delay`` bench.

Run: ``make model-if`` on commit d4f3bee, the OTA extracted with one device a finger, transistors and model.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - Transistors: input gain, delay, residual after the fit
     - 0.99873, 157.2 ps, 0.255 mV
     - 0.99810, 199.9 ps, 0.465 mV
     - 0.99893, 139.1 ps, 0.300 mV
   * - Model: input gain, delay, residual after the fit
     - 0.99889, 158.5 ps, 0.243 mV
     - 0.99828, 203.0 ps, 0.329 mV
     - 0.99909, 139.1 ps, 0.255 mV
   * - Largest per-conversion difference of the two residues (at most 0.3 mV)
     - 0.031 mV
     - 0.137 mV
     - 0.045 mV

Every conversion is decided alike on both sides. The input network takes 0.1 to 0.2 % off the input amplitude at 70 MHz, so the gain must be fitted too: at slow a fit of the delay alone leaves 2.0 mV on the transistors' residue and 1.8 mV on the model's.

Power
-----

The stage draws 1.87 mW at typical while it converts the sine, from the supply, the bias current and the reference sources together (``sine`` bench, in the run of the performance table), against the 3.0 mW of the specification. The OTA with its CMFB and the bias block draw 1.62 mW of it (``ota_loop`` at typical, at rest in its feedback network), and the flash ladder draws 9.8 µA between the references.

Corners outside sign-off
------------------------

Sign-off runs the three corners above. Two more sets of corners are run as make targets: each block's shortest bench at the crossed corners (``make crossed``) and each process at its trim code at the supply and temperature ends (``make ends``). The 9-conversion stage record met every limit at every crossing, in a run made before the MDAC was drawn and before the CMFB sense switches were widened, which has not been repeated. At the ends, with the MDAC and the OTA extracted, the 6-conversion stage record meets every limit but the common mode of the first conversion after the bench's start in three records, and the full ramp at 1.62 V, 85 C meets the residue row at tt, ss and ff. The OTA's gain at the swing edge and its least VDS margin fall short at the hot, low-supply end and at some crossings, as the two sections below show. The page "Corners outside sign-off" holds the same tables.

Crossed corners
---------------

Each block's shortest bench runs once at the crossings that the operating ranges allow: the slow process at the high supply and cold, the fast process at the low supply and hot, the skewed processes at both ends, and the slow and fast processes with their passives at the opposite corner. The stage itself runs its 9-conversion record (the ``mismatch`` bench without mismatch) at the code of its process. The capacitor bench is left out, because its deck has no supply and the Cs/Cf ratio does not depend on the capacitor corner.

Runs: ``make crossed JOBS=3`` on 2026-12-21 (``signoff sim benches/corners.toml switches phase_gen comparator flash ota_loop mismatch --samples 0 -j 3`` at the eight crossings), with the OTA of a 15:1 tail and sinks of 16 fingers and the process codes of ``doc/trim.rst``, while the mismatch-die search ran on the same machine. The mismatch bench then converted the 9-conversion trim record from the bare operating point. It now converts the 6-conversion mismatch record from a settled start, so a new ``make crossed`` judges that record. The MDAC was then simulated from its schematic, the OTA's CMFB sense switches were half their present width and tt took code 3, and the crossings have not been run since.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, 1.98 V, -40 C
     - ff, 1.62 V, 85 C
     - sf, 1.62 V, -40 C
     - sf, 1.98 V, 85 C
     - fs, 1.62 V, -40 C
     - fs, 1.98 V, 85 C
     - ss, 1.62 V, -40 C, passives low
     - ff, 1.98 V, 85 C, passives high
   * - OTA DC gain, dB (at least 70)
     - 79.7
     - 61.9
     - 73.6
     - 73.1
     - 70.1
     - 68.9
     - 72.0
     - 63.8
   * - PM at beta 1/2, deg (at least 60)
     - 87.3
     - 81.4
     - 86.4
     - 84.7
     - 83.9
     - 82.9
     - 78.4
     - 85.9
   * - PM at beta 1, deg (at least 45)
     - 77.0
     - 73.8
     - 75.5
     - 76.4
     - 73.5
     - 76.6
     - 66.7
     - 81.9
   * - CMFB PM, deg (at least 45)
     - 65.7
     - 67.8
     - 66.8
     - 68.9
     - 59.8
     - 62.9
     - 62.3
     - 66.0
   * - crossover at beta 1/2, MHz (at least 60)
     - 110
     - 80
     - 114
     - 86
     - 110
     - 72
     - 128
     - 67
   * - OTA headroom, mV (at least 100)
     - 189
     - 87
     - 139
     - 126
     - 152
     - 61
     - 90
     - 69
   * - flash threshold error, mV (at most 10)
     - 0.46
     - 0.36
     - 1.28
     - 0.33
     - 0.25
     - 0.32
     - 0.76
     - 0.22
   * - flash wrong decisions (none)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator decision time at 1 mV, ns
     - 0.62
     - 0.60
     - 0.80
     - 0.57
     - 0.74
     - 0.64
     - 0.91
     - 0.53
   * - input switch Ron, ohm (at most 100)
     - 61
     - 95
     - 63
     - 77
     - 71
     - 84
     - 81
     - 79
   * - input switch Ron spread, % (at most 10)
     - 5.1
     - 6.0
     - 7.4
     - 4.0
     - 8.8
     - 4.7
     - 9.7
     - 3.6
   * - VREFP switch Ron, ohm (at most 300)
     - 247
     - 202
     - 270
     - 266
     - 170
     - 202
     - 247
     - 202
   * - VREFN switch Ron, ohm (at most 300)
     - 110
     - 224
     - 166
     - 128
     - 226
     - 145
     - 252
     - 128
   * - non-overlap, ns (at least 0.7)
     - 1.52
     - 1.22
     - 1.77
     - 1.16
     - 1.71
     - 1.21
     - 1.97
     - 1.09
   * - p2e lead, ns (at least 0.3)
     - 0.76
     - 0.57
     - 0.86
     - 0.56
     - 0.83
     - 0.59
     - 0.92
     - 0.54
   * - least Δt step, ns (at least 0.5)
     - 3.97
     - 3.95
     - 4.00
     - 3.99
     - 3.93
     - 4.06
     - 3.92
     - 4.10
   * - stage record residue error, mV (at most 1.0)
     - 0.19
     - 0.32
     - 0.24
     - 0.26
     - 0.27
     - 0.37
     - 0.30
     - 0.36
   * - stage record hold error, mV
     - 0.14
     - 0.40
     - 0.21
     - 0.16
     - 0.23
     - 0.54
     - 0.30
     - 0.27
   * - stage record decisions right
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - stage record CM at the strobe, mV (at most 15)
     - 3.1
     - 4.4
     - 2.2
     - 7.3
     - 3.3
     - 8.5
     - 3.4
     - 6.8
   * - stage record CM at the residue instant, mV (at most 10)
     - 4.2
     - 3.1
     - 5.3
     - 2.9
     - 4.9
     - 2.8
     - 5.2
     - 2.5
   * - stage record passes the trim rules
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
     - yes
   * - trim code
     - 3
     - 4
     - 4
     - 4
     - 3
     - 3
     - 3
     - 4

What fails at the crossed corners:

- The OTA gain at the edge of the swing is 61.9 dB at ff, 1.62 V, 85 C, 68.9 dB at fs, 1.98 V, 85 C and 63.8 dB at ff, 1.98 V, 85 C with the passives high, against 70 dB. The first two are also supply and temperature ends (below); the attempts at the gain there are in the note on the OTA gain at the hot, low-supply end.
- The least VDS margin in the OTA is 87 mV at ff, 1.62 V, 85 C, 61 mV at fs, 1.98 V, 85 C, 90 mV at ss with the passives low and 69 mV at ff with the passives high, against the 100 mV that the project row holds at the sign-off corners. The plan sets the margin at the slow corner, where it is met.

Every other figure meets its limit, and the stage record passes at every crossing (residue error at most 0.37 mV, common mode at most 8.5 mV off VCM at the strobe and 5.3 mV at the residue instant). The flash, comparator, switch and phase-generator figures are those of the earlier run with the OTA of a 13:1 tail, to the digit, because none of those benches contains the OTA. The misses stand in ``signoff/pending``.

Supply and temperature ends
---------------------------

The trim code chosen at 27 C and 1.8 V must hold at the ends of the supply and temperature range. Each process runs the 6-conversion record of the ``mismatch`` bench at its recorded code at 1.62 and 1.98 V, each at -40 and 85 C, judged as the trim search judges a code (hold error at most 15 mV and settled to 2 mV, residue error at most 1.0 mV, common mode within 15 mV of VCM at the strobe and 10 mV at the residue instant, the four decisions right). The record starts settled (``benches/stage_start.inc``), converts one warm-up conversion at +0.49 V and then full scale and the four decision points, so its largest step from the held output to the residue is 0.315 V. An input just past a threshold steps 0.375 V, so the slow process at 1.62 V, 85 C, where the amplify phase settles last, also converts the full ramp, judged by the row ``residue_error_ss_low_supply_hot`` of ``benches/corners.toml``. The OTA loop bench runs at the same ends and at 27 C, 1.8 V.

Runs: ``make ends JOBS=6`` on 2026-12-23 on the circuits and layouts of commit 0643b53 with the trim codes of commit b5c9f31 (``signoff sim benches/corners.toml mismatch ota_loop --corner tt27,ss27,ff27,sf27,fs27 --at vdd=1.62,1.98 --at temp=-40,85 --samples 0``, the ramp at ss27 with ``--at vdd=1.62 --at temp=85``, then ``ota_loop`` at the five processes alone), with the MDAC and the OTA extracted. The ramp at tt and ff at 1.62 V, 85 C ran beside it (``signoff sim benches/corners.toml ramp --corner tt27,ff27 --at vdd=1.62 --at temp=85 --samples 0``).

Each cell gives the hold error, the residue error and the common mode at the strobe and at the residue instant in mV on the 6-conversion record, its decisions, the OTA crossover at beta 1/2, the OTA gain at the edge of the swing and the least OTA VDS margin.

.. list-table::
   :header-rows: 1

   * - Process, code
     - 1.62 V, -40 C
     - 1.62 V, 85 C
     - 1.98 V, -40 C
     - 1.98 V, 85 C
   * - tt, 2
     - 0.10 / 0.23 / 3.2 / 4.6, right, 94 MHz, 72.3 dB, 146 mV
     - 1.01 / 0.27 / 3.8 / 3.0, right, 69 MHz, 61.1 dB, 112 mV
     - 0.06 / 0.21 / 2.1 / 4.4, right, 96 MHz, 79.7 dB, 168 mV
     - 0.71 / 0.23 / 3.7 / 3.1, right, 71 MHz, 72.3 dB, 130 mV
   * - ss, 3
     - 0.17 / 0.21 / 2.6 / 4.4, right, 92 MHz, 71.8 dB, 164 mV
     - 0.41 / 0.29 / 3.5 / 3.1, right, 68 MHz, 60.1 dB, 133 mV
     - 0.24 / 0.19 / 1.5 / 4.2, right, 92 MHz, 79.7 dB, 189 mV
     - 0.31 / 0.21 / 13.8 / 16.7, right, fail, 69 MHz, 71.2 dB, 153 mV
   * - ff, 4
     - 0.28 / 0.27 / 12.3 / 12.8, right, fail, 97 MHz, 72.4 dB, 123 mV
     - 0.38 / 0.30 / 9.2 / 10.9, right, fail, 70 MHz, 61.9 dB, 87 mV
     - 0.15 / 0.25 / 1.8 / 5.2, right, 100 MHz, 79.0 dB, 142 mV
     - 0.18 / 0.24 / 3.7 / 2.7, right, 72 MHz, 72.3 dB, 102 mV
   * - sf, 3
     - 0.21 / 0.23 / 2.9 / 5.0, right, 95 MHz, 73.6 dB, 139 mV
     - 0.37 / 0.24 / 3.9 / 3.4, right, 72 MHz, 63.0 dB, 107 mV
     - 0.77 / 0.21 / 1.5 / 5.0, right, 100 MHz, 79.8 dB, 163 mV
     - 0.77 / 0.23 / 3.0 / 3.1, right, 74 MHz, 73.1 dB, 126 mV
   * - fs, 3
     - 0.21 / 0.23 / 3.3 / 4.4, right, 90 MHz, 70.1 dB, 152 mV
     - 0.78 / 0.37 / 5.1 / 4.6, right, 61 MHz, 58.1 dB, 79 mV
     - 0.66 / 0.21 / 2.1 / 4.0, right, 90 MHz, 79.1 dB, 172 mV
     - 1.03 / 0.23 / 4.9 / 4.0, right, 62 MHz, 68.9 dB, 61 mV

At 27 C and 1.8 V the crossover at beta 1/2 is 78, 75, 81, 81 and 73 MHz at tt, ss, ff, sf and fs, against 60 MHz, and the gain at the swing edge 74.7, 74.5, 74.2, 75.2 and 73.4 dB.

The full ramp at 1.62 V, 85 C, each process at its code:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 2
     - ss, 3
     - ff, 4
   * - residue error, mV (at most 1.0)
     - 0.32
     - 0.37
     - 0.36
   * - hold error, mV
     - 0.81
     - 0.41
     - 0.45
   * - decision error, mV (at most 60)
     - 10
     - 10
     - 10
   * - common mode at the strobe, mV (at most 15)
     - 4.5
     - 4.2
     - 9.7
   * - common mode at the residue instant, mV (at most 10)
     - 3.5
     - 3.2
     - 10.4

On the 6-conversion record every process holds the hold, the residue and the decisions at every end, with at most 0.37 mV of residue error (fs, 1.62 V, 85 C), and the full ramp at 1.62 V, 85 C meets the residue row at tt, ss and ff with at most 0.37 mV (ss). Three records and the ramp at ff miss on the common mode of their first conversion after the warm-up: ss at 1.98 V, 85 C (16.7 mV off VCM at the residue instant), and ff at 1.62 V, -40 C (12.8 mV at the residue instant) and at 1.62 V, 85 C (10.9 mV on the record and 10.4 mV on the ramp at the residue instant). The start sets the CMFB sense node to its settled value at the process's sign-off corner, so at another supply the warm-up conversion starts up to 270 mV off VCM, and one conversion does not bring it back: every later conversion of these records lies within 5.8 mV. These stand in ``signoff/pending`` (``ends_start_common_mode``).

What fails at the ends:

- The OTA gain at the edge of the swing falls below 70 dB at 1.62 V, 85 C at every process: 61.1 dB (tt), 60.1 dB (ss), 61.9 dB (ff), 63.0 dB (sf) and 58.1 dB (fs), and at fs, 1.98 V, 85 C (68.9 dB). The three attempts at it are in the note on the OTA gain at the hot, low-supply end; none reached 70 dB.
- The least OTA VDS margin is 86.6 mV at ff and 79.5 mV at fs at 1.62 V, 85 C, and 60.8 mV at fs, 1.98 V, 85 C, against the 100 mV that the project row holds at the sign-off corners.

The crossover meets 60 MHz at every end, with 61 MHz at least (fs at 1.62 V, 85 C). These cases stand in ``signoff/pending``.

Open items
----------

Everything that is not met or not built stands in the pending list (``signoff/pending``), which continuous integration prints after sign-off. Every row of the specification is met at the three corners; what stays open is the project's own.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - ``ends_ota_gain``
     - At 1.62 V, 85 C the OTA gain at the swing edge is 58.1 to 63.0 dB at the five processes, and 68.9 dB at fs, 1.98 V, 85 C, against 70 dB. The least VDS margin is 86.6 mV at ff and 79.5 mV at fs at 1.62 V, 85 C and 60.8 mV at fs, 1.98 V, 85 C, against 100 mV. Three attempts are recorded, the best 68.9 dB. The 6-conversion stage record meets every limit at every end but the common mode of its first conversion at three (``ends_start_common_mode``), and the full ramp at 1.62 V, 85 C meets the residue row at tt, ss and ff.
   * - ``crossed_ota_gain``
     - The OTA gain at the swing edge is 61.9 dB at ff, 1.62 V, 85 C, 68.9 dB at fs, 1.98 V, 85 C and 63.8 dB at ff, 1.98 V, 85 C with the passives high, against 70 dB. The 9-conversion stage record met every limit at every crossing in the run of 2026-12-21.
   * - ``crossed_ota_headroom``
     - The least OTA VDS margin is 87, 61, 90 and 69 mV at four crossings, against the 100 mV that the project row holds at the sign-off corners.
   * - ``stage_operating_point``
     - The stage testbenches start from an operating point that ngspice's Newton iteration reaches without stepping at the three corners and at 76 of the 80 mismatch samples with the MDAC drawn. Samples 10, 26, 34 and 39 at -40 C need dynamic gmin stepping, which completes, and no run falls back to the transient operating point.
   * - ``phase_gen_p1e_load``
     - The ``phase_gen`` bench loads p1e more heavily than the stage does, so its p1e times read 16 to 22 ps late. The model takes its sampling instant from the ``sampling_delay`` bench instead.
   * - ``input_switch_spread``
     - The extracted input switch varies 10.2 % over 0.55 to 1.05 V at slow, against the 10 % budget of its block (8.5 % on the schematic). The residue rows judge its effect on the stage.
   * - ``ends_start_common_mode``
     - At three supply and temperature ends the first conversion after the bench's start lies up to 16.7 mV off VCM at the residue instant, against 10 mV, because the start holds the CMFB sense node at its value at the sign-off corner. Every later conversion lies within 5.8 mV.
   * - ``crossed_not_repeated``
     - ``make crossed`` has not been run with the drawn MDAC or with the wider CMFB sense switches. Its figures above are from the schematic MDAC and the earlier OTA.
   * - ``trim_window_range``
     - The tt window, 0 to 5, reaches the end of the trim range, because even code 0 settles the hold at tt, 27 C, 1.8 V. The other four windows lie inside the range.
   * - ``ota_layout_form``
     - The OTA's layout script still reads its schematic and channel-routes it. The form with mirrored halves, whose differential nets agree within 2 %, is not built (their wiring capacitances are 5.3 to 9.0 % apart).
   * - ``flash_layout``, ``phase_gen_layout``, ``stage_layout``
     - The macro is drawn block by block. The OTA and the MDAC are drawn, and the other blocks are simulated from their schematics with estimated wire loads.

Plots
-----

The plots are made by ``scripts/datasheet_plots.py``. The residue transfer, the held spectrum, the hold delay and the loop gain come from the commands of ``make plots`` run one by one on commit e8ce3b6, and the model spectrum from the typical run of ``make model-spectra`` on commit ebe6c28. Both were made before the MDAC was drawn, with its schematic, and have not been made again. The MDAC layout is drawn by ``scripts/layout/mdac.py --picture`` on commit fcc62ea, and the OTA layout by ``scripts/ota_layout.py --picture`` on commit 0643b53.

.. figure:: residue_transfer.png

   Residue against input over the ramp at typical, with the residue error.

.. figure:: held_spectrum.png

   Spectrum of the held output at the strobe, 64 coherent samples of the 12.03125 MHz sine at typical.

.. figure:: hold_delay.png

   Δt against trim code at typical, slow and fast.

.. figure:: ota_loop.png

   Loop gain and phase of the extracted OTA at feedback factor one half.

.. figure:: model_spectrum.png

   Spectrum of the model's 10-bit output.

.. figure:: ota_layout.png

   Layout of the OTA with its CMFB.

.. figure:: mdac_layout.png

   Layout of the MDAC, P half above the axis.
