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

Every figure below was made by `signoff run signoff/benhold.toml` and `signoff run signoff/ota.toml` inside `.ci/run` in a clean clone of commit RUN_COMMIT on 2026-12-21 (RUN_WALL minutes of wall time, exit 0): RUN_VERDICT. Every block is simulated from its schematic with junction areas and estimated wire loads, except the OTA, which is extracted from its layout (capacitance only) in every bench. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low), each at its own process's trim code (3, 3 and 4), and each mismatch sample at the code recorded for its die. The [datasheet](doc/datasheet.rst) gives every figure with its source and run, the timing, the noise estimate, the model's spectra and the corners outside sign-off.

RESULTS_TABLE

Everything that is not met or not built stands in `signoff/pending` with its reason: the simulation-time budget, and the OTA gain and VDS margin at the hot, low-supply ends and at four crossed corners, with three recorded attempts at the gain. The stage record meets every limit at every supply and temperature end and every crossed corner. The trim windows are in `doc/trim.rst`, the crossed corners and the supply and temperature ends in `doc/corners.rst`, and the block figures, the simulation times, the design review and a note on each design failure in `doc/`.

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

The project needs ngspice, Icarus Verilog (`iverilog` and `vvp`), Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy, pytest, gdstk, Matplotlib and Pillow (installed from PyPI by `make install`, which the targets below run first, and by `.ci/run`), and the sign-off command `signoff`, which is installed on the build machines. `signoff run` judges every row of the specification, and for the drawn OTA also its DRC, LVS and extracted figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The stage has no synthesized logic: its gates are hand-written static CMOS in `ip/gates.sp`, simulated as transistors. So it has no OpenROAD flow and no sign-off configuration of kind block. Its behaviour as logic is covered by the transistor benches and by the real-number model in `model/`.

## Use

On a fresh machine with the tools above, two commands do everything. The main job converts the ramp with the whole stage on transistors (the OTA extracted from its layout) at the typical corner and prints its figures (about 20 minutes on one core):

    make ramp

The tests run exactly as continuous integration runs them (generated files checked, the OTA layout drawn, pytest, `signoff run` on each configuration, then the pending list; about an hour on 8 cores):

    make check

The real-number model against the transistors at one corner, and the model's SNDR, SFDR, DNL and INL at 12, 29.5 and 70 MHz at the three corners:

    make model CORNER=slow
    make model-spectra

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

The datasheet plots in `doc/` (residue transfer, held-output spectrum and model spectrum at typical, hold delay and OTA loop gain at the three corners), from fresh runs in `build/plots/` (about 40 minutes on two cores, nearly all of it the ramp and the sine):

    make plots JOBS=2

`scripts/datasheet_plots.py` also takes any other run folder of `signoff sim`, and `--model` draws the spectrum of the model's codes from the `model_sine_codes.txt` of a model bench's run folder.

Each process at its recorded code at the supply and temperature ends, and each block's shortest bench at the crossed corners (the corners are in `benches/corners.toml`):

    make ends
    make crossed

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: bootstrap_switch, cap_array, mdac, ota, bias, comparator, flash, phase_gen, gates, stage |
| `benches/` | ngspice testbenches, with generated stimuli in `benches/stimuli/`, and the corners run outside sign-off |
| `benhold/` | measurement code, trim search, mismatch command, model bench and model spectra |
| `model/` | the real-number SystemVerilog model of the stage, one module a file, and its testbench |
| `scripts/` | gm/ID and delay table generators, stimulus and trim-code generators, the OTA layout script, the datasheet plots |
| `tables/` | generated gm/ID and delay tables |
| `trim/` | recorded trim codes and the generated deck include |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | the datasheet, design review, block figures, trim windows, corner tables, CPU times, the layout picture, the generated datasheet plots and design failure notes |
| `tests/` | pytest tests of the measurement, trim, model and plot code, and the planted faults in `tests/faults/` |
