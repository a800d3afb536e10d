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

Every transistor figure below was made by `signoff run` on `signoff/benhold.toml`, `signoff/mdac.toml` and `signoff/ota.toml` inside `.ci/run` in a clean clone of commit aed0543 on 2026-12-23, whose circuits, layouts and benches are those of this commit, and so were the model rows, from the model bench in the same run. The noise comes from the noise bench. The OTA and the MDAC, with its capacitor array and every switch around it, are extracted from their layouts (capacitance only, parallel fingers merged) in every bench. The flash, the comparators, the phase generator, the gates and the bias are simulated from their schematics with junction areas and estimated wire loads. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low), each at its own process's trim code (2, 3 and 4), and each mismatch sample at the code recorded for its die. The [datasheet](doc/datasheet.rst) gives every figure with its source and run, the timing, the noise estimate, the model's spectra and the corners outside sign-off.

| Figure | Limit | typical | slow | fast | Source |
|---|---|---|---|---|---|
| Residue error, ramp, read as P2E crosses 90 % of the supply | ≤ 1.0 mV | 0.27 mV | 0.25 mV | 0.30 mV | MDAC and OTA extracted |
| Decision error, ramp | ≤ 60 mV | 10 mV | 10 mV | 10 mV | MDAC and OTA extracted |
| Residue error from the tenth conversion after power-up | ≤ 1.0 mV | 0.23 mV | 0.28 mV | 0.24 mV | MDAC and OTA extracted |
| SFDR of the held output, 12.03125 MHz | ≥ 64 dB | 89.4 dB | 94.9 dB | 101.7 dB | MDAC and OTA extracted |
| Mismatch samples within 2.0 mV at 1.62 V, ss, 0 C, each at its die's code | ≥ 38 of 40 |  | 40 of 40 |  | MDAC and OTA extracted |
| The same at -40 C (stretch) | ≥ 38 of 40 |  | 40 of 40 |  | MDAC and OTA extracted |
| Mismatch samples deciding right at ±0.185 and ±0.065 V, 0 C | ≥ 38 of 40 |  | 40 of 40 |  | MDAC and OTA extracted |
| Sigma of the common mode at the strobe under mismatch, 0 C | ≤ 5 mV |  | 2.48 mV | | MDAC and OTA extracted |
| OTA DC gain at the swing edge | ≥ 70 dB | 74.7 dB | 71.8 dB | 72.3 dB | extracted |
| Phase margin at β ½ | ≥ 60° | 83.6° | 88.3° | 79.7° | extracted |
| Phase margin at β 1, in the stage's feedback network | ≥ 45° | 79.2° | 79.6° | 76.2° | extracted |
| Phase margin at β 1, OTA alone, IBIAS from the testbench | ≥ 45° | 79.0° | 79.6° | 75.7° | extracted |
| CMFB phase margin | ≥ 45° | 71.6° | 68.5° | 72.6° | extracted |
| Loop crossover at β ½ | ≥ 60 MHz | 78 MHz | 92 MHz | 72 MHz | extracted |
| Least OTA VDS margin | ≥ 100 mV | 136 mV | 164 mV | 102 mV | extracted |
| Output common mode at the strobe, ramp and sine | ≤ 15 mV | 5.9 and 5.6 mV | 3.4 and 3.4 mV | 6.4 and 6.0 mV | MDAC and OTA extracted |
| Output common mode at the residue instant (P2E at 90 % of the supply), ramp and sine | ≤ 10 mV | 3.6 and 3.4 mV | 4.9 and 4.5 mV | 2.7 and 3.3 mV | MDAC and OTA extracted |
| Flash threshold error, common mode at VCM and VCM ± 30 mV | ≤ 10 mV | 0.36 mV | 0.41 mV | 0.38 mV | schematic |
| Comparator offset sigma, 30 samples | ≤ 6 mV | 3.99 mV | 3.91 mV | 4.06 mV | schematic |
| Cs/Cf sigma over mean, 30 samples | ≤ 0.15 % | 0.025 % |  |  | MDAC extracted |
| Power while converting | ≤ 3.0 mW | 1.87 mW |  |  | MDAC and OTA extracted |
| Model residue error against the transistors' (agreement) | ≤ 0.3 mV | 0.007 mV | 0.026 mV | 0.030 mV | model, and transistors with the MDAC and OTA extracted |
| Largest per-conversion difference of the two residue errors | ≤ 0.3 mV | 0.069 mV | 0.026 mV | 0.112 mV | model, and transistors with the MDAC and OTA extracted |
| Model residue error | ≤ 1.0 mV | 0.27 mV | 0.22 mV | 0.33 mV | model |
| Model SNDR, 1024 samples at 12.04 MHz with the noise estimate (stretch) | ≥ 57 dB | 59.9 dB | 60.6 dB | 59.1 dB | model |
| Model and transistors on a 69.84 MHz sine, largest per-conversion difference after each side's gain and delay fit (`make model-if` on commit d4f3bee) | ≤ 0.3 mV | 0.031 mV | 0.137 mV | 0.045 mV | model and schematic, OTA extracted |
| Noise, input-referred, estimate from .noise (`signoff sim signoff/benhold.toml noise` on commit 939b57b) | | 216 µV | 170 µV | 280 µV | MDAC and OTA extracted |
| Nominal Cs/Cf of the drawn array against the schematic's, through the MDAC's own switches (project row) | within 0.05 % | 0.008 % | 0.006 % | 0.009 % | MDAC extracted |
| OTA and MDAC layouts, and the three switch cells in the MDAC | DRC clean, LVS match | passed in KLayout, Magic and Netgen | | | extracted |

Everything that is not met or not built stands in `signoff/pending` with its reason: the OTA gain and VDS margin at the hot, low-supply ends and at four crossed corners, with three recorded attempts at the gain, the mismatch samples whose operating point still needs gmin stepping, the phase generator bench's p1e load, the extracted input switch's Ron spread at slow (10.2 % against its 10 % budget), the common mode of the first conversion after the bench's start at three supply and temperature ends, the crossed corners not yet run with the drawn MDAC and the present OTA, the tt trim window that reaches the end of the range, the OTA layout script's form, and the blocks of the macro that are not drawn yet. The clean-clone run took 1985 s of wall time and 13,586 CPU-s on 8 cores, over the 30 minutes that continuous integration aims at; a second run of the same sources took 2080 s and 14,163 CPU-s, over the 14,000 CPU-s of the plan too (see `doc/cpu.rst`). The trim windows are in `doc/trim.rst`, the crossed corners and the supply and temperature ends in `doc/corners.rst`, and the block figures, the simulation times, the design review and a note on each design failure in `doc/`.

![OTA layout](doc/ota_layout.png) ![MDAC layout](doc/mdac_layout.png)

## Pins

| Pin | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP, INN | input | analog input, common mode 0.8 V, 1 Vpp differential full scale |
| OUTP, OUTN | output | residue, read as P2E falls through 90 % of the supply |
| VREFP, VREFN | reference | 1.05 V and 0.55 V |
| VCM, VCMX | reference | 0.8 V output common mode, 0.35 V summing node while sampling |
| IBIAS | input | 20 µA into the macro |
| CLK | input | 10 MHz sample clock, 50 % duty, high while sampling; Δt scales with its high time |
| TRIM[2:0] | input | static Δt trim code |
| DHI, DLO | output | flash decisions, thermometer code, to be sampled when P2E falls |
| P1, P2, P2E | output | buffered phases for the next stage; P2E falls at its sampling instant |

The decision latches are preset to D = 0 while sampling. A comparator that decides after the dac edge moves DHI, DLO and the DAC selects together, so the code you read when P2E falls always matches the residue.

## Tools

The project needs ngspice, Icarus Verilog (`iverilog` and `vvp`), Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy, pytest, gdstk, Matplotlib and Pillow (installed from PyPI by `make install`, which the targets below run first, and by `.ci/run`), and the sign-off command `signoff`, which is installed on the build machines. `signoff run` judges every row of the specification, and for the drawn OTA and MDAC also their DRC, LVS and extracted figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The stage has no synthesized logic: its gates are hand-written static CMOS in `ip/gates.sp`, simulated as transistors. So it has no OpenROAD flow and no sign-off configuration of kind block. Its behaviour as logic is covered by the transistor benches and by the real-number model in `model/`.

## Use

On a fresh machine with the tools above, two commands do everything. The main job converts the ramp with the whole stage on transistors (the OTA and the MDAC extracted from their layouts) at the typical corner and prints its figures (about 20 minutes on one core):

    make ramp

The tests run exactly as continuous integration runs them (generated files checked, the OTA, the switch cells and the MDAC drawn and extracted, pytest, `signoff run` on each configuration, then the pending list; 33 minutes on 8 cores in the clean-clone run of commit aed0543):

    make check

The real-number model against the transistors at one corner, and the model's SNDR, SFDR, DNL and INL at 12, 29.5 and 70 MHz at the three corners:

    make model CORNER=slow
    make model-spectra

The model and the transistors on a 69.84 MHz sine at the three corners, each side's input gain, delay and residual after its own fit, and the largest per-conversion difference of their residues (about 25 minutes on three cores, nearly all of it the transistor records; `MODEL_IF=DIR` moves its runs from `build/model-if`):

    make model-if

One bench at one corner, while you work:

    make bench BENCH=ota_loop CORNER=slow

The layouts of the drawn cells alone, written to `build/gds/` (never committed): the OTA, the three bootstrapped switch sizes of the MDAC (and the flash's, drawn but not yet used), and the MDAC with its capacitor array and every switch around it. Each is extracted by Magic with the parallel fingers merged and the dummy units dropped into `build/extraction/`, on which sign-off and every bench simulate it. The MDAC's script prints each side's summing-node coupling to its plates and outputs (`scripts/ota_layout.py --picture doc/ota_layout.png` and `scripts/layout/mdac.py --picture doc/mdac_layout.png` draw the pictures):

    make layout

The trim search at the five processes at 27 C and 1.8 V, which records `trim/codes.csv` and regenerates `trim/codes.spice`, and at the 40 mismatch dice of ss (several CPU-hours):

    make trim-processes
    make trim-seeds
    make windows

Judge the stored searches again after a change to the rules in `benhold/trim.py`, without simulating, and record their codes:

    make trim-judge

The datasheet plots in `doc/` (residue transfer, held-output spectrum and model spectrum at typical, hold delay and OTA loop gain at the three corners), from fresh runs in `build/plots/` (about 40 minutes on two cores, nearly all of it the ramp and the sine):

    make plots JOBS=2

`scripts/datasheet_plots.py` also takes any other run folder of `signoff sim`, and `--model` draws the spectrum of the model's codes from the `model_sine_codes.txt` of a model bench's run folder.

Each process at its recorded code at the supply and temperature ends on the 6-conversion record, the full ramp at ss, 1.62 V, 85 C, and each block's shortest bench at the crossed corners (the corners are in `benches/corners.toml`):

    make ends
    make crossed

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: the bootstrapped switches (one a size), mdac, ota, bias, comparator, flash, phase_gen, gates, stage |
| `benches/` | ngspice testbenches, with generated stimuli in `benches/stimuli/`, and the corners run outside sign-off |
| `benhold/` | measurement code, trim search, mismatch command, model bench and model spectra |
| `model/` | the real-number SystemVerilog model of the stage, one module a file, and its testbench |
| `scripts/` | gm/ID and delay table generators, stimulus and trim-code generators, the layout scripts (the OTA's, and under `scripts/layout/` the switch cells', the MDAC's and the merged extraction of drawn cells), the datasheet plots |
| `tables/` | generated gm/ID and delay tables |
| `trim/` | recorded trim codes and the generated deck include |
| `signoff/` | sign-off configurations (the stage, the OTA and the MDAC), the copies of the locked limits, the pending list |
| `doc/` | the datasheet, design review, block figures, trim windows, corner tables, CPU times, the layout picture, the generated datasheet plots and design failure notes |
| `tests/` | pytest tests of the measurement, trim, model and plot code, and the planted faults in `tests/faults/` |
