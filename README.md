# Benhold

Benhold is the first stage of a 10-bit, 10 MS/s pipelined ADC on SKY130, delivered as a hard macro for a direct-IF subsampling receiver. The stage has no front-end sample-and-hold. After sampling, the MDAC holds the input at unity feedback, with Cs and Cf both around the OTA, for a trimmed delay Δt. The two strong-arm comparators of the 1.5-bit flash are strobed on that held output, Cs then switches to the references that the decision selects, and the stage forms the residue Vres = 2·Vin − D·Vref. Δt carries a 3-bit production trim, one code for each process corner, chosen at 27 C.

The hold at unity feedback gives the flash the same sample as the MDAC, which a SHA-less stage otherwise loses to clock skew and bandwidth mismatch between the two paths (J. Li et al., "A 1.8-V 22-mW 10-bit 30-MS/s Pipelined CMOS ADC for Low-Power Subsampling Applications", IEEE Journal of Solid-State Circuits, 2008, Section III-A).

```
            p1 (bootstrapped)        p2:   Cf top plate to OUT
 INP/INN ──[boot]──── Cf ───┐        hold: Cs halves to OUT
           [boot]──── Csa ──┤        dac:  each Cs half to VREFP or VREFN
           [boot]──── Csb ──┤
                            X ──[ OTA + SC CMFB ]── OUTP/OUTN ── next stage (samples on P2, P2E)
              p1e: X to VCMX│                    │
                                                 └── flash: ladder + 2 strong-arm
 CLK, TRIM[2:0] ── phase_gen (non-overlap, Δt delay) ── p1 p1e p2 p2e hold strobe dac
 IBIAS ── bias ── OTA, Δt delay                         DHI, DLO ── latches ── DAC selects
```

## Results

Every figure below is from the schematic on transistors (junction areas and estimated wire loads, no layout yet), made by `signoff run signoff/benhold.toml` within `.ci/run` in a clean clone on 2026-12-20. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C) and fast (ff, 1.98 V, 85 C). The slow and fast corners run at the tt trim code (5) until their own codes are recorded.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| Residue error, ramp | ≤ 1.0 mV | 0.32 mV | 0.31 mV | 0.39 mV | schematic |
| Decision error, ramp | ≤ 60 mV | 5 mV | 20 mV | 10 mV | schematic |
| Residue error from the tenth conversion after power-up | ≤ 1.0 mV | 0.32 mV | 0.31 mV | 0.39 mV | schematic |
| SFDR of the held output, 12.03125 MHz | ≥ 64 dB | 76.5 dB | 89.3 dB | **54.9 dB, not met** | schematic |
| Mismatch samples within 2.0 mV at 1.62 V, ss, 0 C | ≥ 38 of 40 | | 40 of 40 at the tt code | | schematic |
| The same at -40 C (stretch) | ≥ 38 of 40 | | 40 of 40 at the tt code | | schematic |
| OTA DC gain | ≥ 70 dB | 81.7 dB | 79.4 dB | 80.2 dB | schematic |
| Phase margin at β ½ | ≥ 60° | 76.3° | 80.1° | 71.5° | schematic |
| Phase margin at β 1 | ≥ 45° | 64.6° | 69.0° | 59.3° | schematic |
| CMFB phase margin | ≥ 45° | 74.1° | 73.7° | 74.6° | schematic |
| Cs/Cf sigma over mean, 30 samples | ≤ 0.15 % | 0.040 % | | | schematic |
| Comparator offset sigma, 30 samples | ≤ 6 mV | 3.43 mV | 3.54 mV | 3.41 mV | schematic |
| Power while converting | ≤ 3.0 mW | 1.22 mW | | | schematic |
| Model agreement | ≤ 0.3 mV | not built | | | model |
| Model SNDR (stretch) | ≥ 57 dB | not built | | | model |

The SFDR at fast misses because the hold at the tt code is 13.0 ns at ff, too short after full-scale sign reversals. The phase margins are not extracted yet, because the OTA is not drawn yet. Everything that is not met or not built stands in `signoff/pending` with its reason, and the run ends SIGNOFF OPEN. The block figures, the simulation times, the design review and a note on each design failure are in `doc/`.


## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | analog input, common mode 0.8 V, 1 Vpp differential full scale |
| OUTP, OUTN | output | residue, valid when P2E falls |
| VREFP, VREFN | reference | 1.05 V and 0.55 V |
| VCM, VCMX | reference | 0.8 V output common mode, 0.35 V summing node while sampling |
| IBIAS | input | 20 µA into the macro |
| CLK | input | 10 MHz sample clock, 50 % duty, high while sampling |
| TRIM[2:0] | input | static Δt trim code |
| DHI, DLO | output | flash decisions, thermometer code, to be sampled when P2E falls |
| P1, P2, P2E | output | buffered phases for the next stage; P2E falls at its sampling instant |

The decision latches are preset to D = 0 while sampling. A comparator that decides after the dac edge moves DHI, DLO and the DAC selects together, so the code you read when P2E falls always matches the residue.

## Tools

The project needs ngspice, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and the sign-off command `signoff`, which is installed on the build machines. `signoff run` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Use

Run the main job, the whole stage on transistors converting the ramp at the typical corner and printing its figures:

    make ramp

Run the tests exactly as continuous integration does, after its installs (generated files checked, pytest, `signoff run` on each configuration, then the pending list):

    make check

One bench at one corner, while you work:

    make bench BENCH=ota_loop CORNER=slow

The trim search at the typical process, which records `trim/codes.csv` and regenerates `trim/codes.spice`:

    make trim

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: bootstrap_switch, cap_array, mdac, ota, bias, comparator, flash, phase_gen, gates, stage |
| `benches/` | ngspice testbenches, with generated stimuli in `benches/stimuli/` |
| `benhold/` | measurement code, trim search and mismatch command |
| `scripts/` | gm/ID and delay table generators, stimulus and trim-code generators |
| `tables/` | generated gm/ID and delay tables |
| `trim/` | recorded trim codes and the generated deck include |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, block figures, CPU times and design failure notes |
| `tests/` | pytest tests of the measurement and trim code |
