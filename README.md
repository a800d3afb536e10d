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

Every figure below was made by `signoff run signoff/benhold.toml` and `signoff run signoff/ota.toml` inside `.ci/run` in a clean clone of commit 6816a43 on 2026-12-21 (59.9 minutes of wall time, exit 0): SIGNOFF OPEN for the stage, whose only failing row, the model's agreement, stands in `signoff/pending`, and SIGNOFF PASS for the OTA. The commit after it changes only this page, `doc/cpu.rst` and the pending list's reasons, and was not run through `.ci/run` again. Every block is simulated from its schematic with junction areas and estimated wire loads, except the OTA, which is extracted from its layout (capacitance only) in every bench. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low), each at its own process's trim code (3, 3 and 4), and each mismatch sample at the code recorded for its die.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| Residue error, ramp | ≤ 1.0 mV | 0.28 mV | 0.50 mV | 0.35 mV | schematic, OTA extracted |
| Decision error, ramp | ≤ 60 mV | 5 mV | 5 mV | 5 mV | schematic, OTA extracted |
| Residue error from the tenth conversion after power-up | ≤ 1.0 mV | 0.24 mV | 0.47 mV | 0.28 mV | schematic, OTA extracted |
| SFDR of the held output, 12.03125 MHz | ≥ 64 dB | 98.6 dB | 78.9 dB | 102.0 dB | schematic, OTA extracted |
| Mismatch samples within 2.0 mV at 1.62 V, ss, 0 C, each at its die's code | ≥ 38 of 40 |  | 40 of 40 |  | schematic, OTA extracted |
| The same at -40 C (stretch) | ≥ 38 of 40 |  | 40 of 40 |  | schematic, OTA extracted |
| Mismatch samples deciding right at ±0.185 and ±0.065 V, 0 C | ≥ 38 of 40 |  | 40 of 40 |  | schematic, OTA extracted |
| Sigma of the common mode at the strobe under mismatch, 0 C | ≤ 5 mV |  | 2.76 mV |  | schematic, OTA extracted |
| OTA DC gain at the swing edge | ≥ 70 dB | 74.7 dB | 71.8 dB | 72.3 dB | extracted |
| Phase margin at β ½ | ≥ 60° | 85.0° | 84.9° | 81.6° | extracted |
| Phase margin at β 1, in the stage's feedback network | ≥ 45° | 75.8° | 73.3° | 75.5° | extracted |
| Phase margin at β 1, OTA alone, IBIAS from the testbench | ≥ 45° | 75.7° | 73.3° | 75.1° | extracted |
| CMFB phase margin | ≥ 45° | 66.4° | 59.9° | 68.1° | extracted |
| Loop crossover at β ½ | ≥ 60 MHz | 92 MHz | 113 MHz | 82 MHz | extracted |
| Least OTA VDS margin | ≥ 100 mV | 136 mV | 164 mV | 102 mV | extracted |
| OTA output common-mode offset sigma, 20 samples | ≤ 5 mV |  | 2.78 mV |  | extracted |
| Output common mode at the strobe, ramp and sine | ≤ 15 mV | 6.3 and 5.9 mV | 4.2 and 4.1 mV | 7.4 and 7.0 mV | schematic, OTA extracted |
| Output common mode at the residue instant, ramp and sine | ≤ 10 mV | 4.7 and 2.8 mV | 6.1 and 4.3 mV | 2.8 and 2.8 mV | schematic, OTA extracted |
| Flash threshold error, common mode at VCM and VCM ± 30 mV | ≤ 10 mV | 0.36 mV | 0.41 mV | 0.38 mV | schematic |
| Comparator offset sigma behind the threshold capacitors, 30 samples | ≤ 6 mV | 3.28 mV | 3.20 mV | 3.27 mV | schematic |
| Cs/Cf sigma over mean, 30 samples | ≤ 0.15 % | 0.04 % |  |  | schematic |
| Power while converting | ≤ 3.0 mW | 1.85 mW |  |  | schematic, OTA extracted |
| OTA layout | DRC clean, LVS match | passed in KLayout, Magic and Netgen | | | extracted |
| Model agreement | ≤ 0.3 mV | not built | | | model |
| Model SNDR (stretch) | ≥ 57 dB | not built | | | model |

The configuration of the OTA alone ends SIGNOFF PASS. Among the stage's rows only the model rows, which come with the real-number model, stand in `signoff/pending`; every other row is met at the three corners and under mismatch (80 of 80 samples within 2 mV and deciding right at 0 C and -40 C), each die at its own code. Also pending, outside the rows: the model, the datasheet, the noise estimate and the two planted faults that come with them; the simulation-time budget (a 68-conversion transient with the extracted OTA costs about four times its 5 CPU-minutes, and the whole `.ci/run` about twice its 30 minutes); and the OTA gain and VDS margin at the hot, low-supply ends and at four crossed corners, with three recorded attempts at the gain. The stage record meets every limit at every supply and temperature end and every crossed corner. The trim windows are in `doc/trim.rst`, the crossed corners and the supply and temperature ends in `doc/corners.rst`, and everything that is not met or not built stands in `signoff/pending` with its reason. The block figures, the simulation times, the design review and a note on each design failure are in `doc/`.

![OTA layout](doc/ota_layout.png)

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | analog input, common mode 0.8 V, 1 Vpp differential full scale |
| OUTP, OUTN | output | residue, valid when P2E falls |
| VREFP, VREFN | reference | 1.05 V and 0.55 V |
| VCM, VCMX | reference | 0.8 V output common mode, 0.35 V summing node while sampling |
| IBIAS | input | 20 µA into the macro |
| CLK | input | 10 MHz sample clock, 50 % duty, high while sampling; Δt scales with its high time |
| TRIM[2:0] | input | static Δt trim code |
| DHI, DLO | output | flash decisions, thermometer code, to be sampled when P2E falls |
| P1, P2, P2E | output | buffered phases for the next stage; P2E falls at its sampling instant |

The decision latches are preset to D = 0 while sampling. A comparator that decides after the dac edge moves DHI, DLO and the DAC selects together, so the code you read when P2E falls always matches the residue.

## Tools

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy, pytest, gdstk, Matplotlib and Pillow (installed from PyPI by `.ci/run`), and the sign-off command `signoff`, which is installed on the build machines. `signoff run` judges every row of the specification, and for the drawn OTA also its DRC, LVS and extracted figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Use

Run the main job, the whole stage on transistors (the OTA extracted from its layout) converting the ramp at the typical corner and printing its figures:

    make ramp

Run the tests exactly as continuous integration does, after its installs (generated files checked, the OTA layout drawn, pytest, `signoff run` on each configuration, then the pending list):

    make check

One bench at one corner, while you work:

    make bench BENCH=ota_loop CORNER=slow

The OTA layout alone, written to `build/gds/ota.gds` (never committed), and its picture:

    make layout

The trim search at the five processes at 27 C and 1.8 V, which records `trim/codes.csv` and regenerates `trim/codes.spice`, and at the 40 mismatch dice of ss (several CPU-hours):

    make trim-processes
    make trim-seeds
    make windows

Judge the stored searches again after a change to the rules in `benhold/trim.py`, without simulating, and record their codes:

    make trim-judge

The datasheet plots in `doc/` (residue transfer and held-output spectrum at typical, hold delay and OTA loop gain at the three corners), from fresh runs in `build/plots/` (about 40 minutes on two cores, nearly all of it the ramp and the sine):

    make plots JOBS=2

`scripts/datasheet_plots.py` also takes any other run folder of `signoff sim`, and `--model` draws the spectrum of the model's codes from its `model_sine_codes.txt`.

Each process at its recorded code at the supply and temperature ends, and each block's shortest bench at the crossed corners (the corners are in `benches/corners.toml`):

    make ends
    make crossed

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: bootstrap_switch, cap_array, mdac, ota, bias, comparator, flash, phase_gen, gates, stage |
| `benches/` | ngspice testbenches, with generated stimuli in `benches/stimuli/`, and the corners run outside sign-off |
| `benhold/` | measurement code, trim search and mismatch command |
| `scripts/` | gm/ID and delay table generators, stimulus and trim-code generators, the OTA layout script, the datasheet plots |
| `tables/` | generated gm/ID and delay tables |
| `trim/` | recorded trim codes and the generated deck include |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, block figures, trim windows, corner tables, CPU times, the layout picture, the generated datasheet plots and design failure notes |
| `tests/` | pytest tests of the measurement and trim code, and the planted faults in `tests/faults/` |
