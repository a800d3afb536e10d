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

Every figure below was made by `signoff run signoff/benhold.toml` and `signoff run signoff/ota.toml` inside `.ci/run` in a clean clone of commit CICOMMIT on 2026-12-21. Every block is simulated from its schematic with junction areas and estimated wire loads, except the OTA, which is extracted from its layout (capacitance only) in every bench. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, passives high) and fast (ff, 1.98 V, 85 C, passives low), each at its own process's trim code (3, 3 and 4), and each mismatch sample at the code recorded for its die.

CITABLE

The configuration of the OTA alone ends SIGNOFF PASS. The stage's configuration ends SIGNOFF OPEN: only the model rows, which come with the real-number model, stand in `signoff/pending` among the rows. Also pending, outside the rows: the model, the datasheet, the noise estimate and the two planted faults that come with them; the simulation-time budget (a 66-conversion transient with the extracted OTA costs about four times its 5 CPU-minutes); and the OTA gain and VDS margin at the hot, low-supply ends and at four crossed corners, and the ss code's residue at 1.62 V, 85 C. The trim windows are in `doc/trim.rst`, the crossed corners and the supply and temperature ends in `doc/corners.rst`, and everything that is not met or not built stands in `signoff/pending` with its reason. The block figures, the simulation times, the design review and a note on each design failure are in `doc/`.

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

The project needs ngspice, Magic, Netgen and KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3 with NumPy, pytest and gdstk (installed from PyPI by `.ci/run`), and the sign-off command `signoff`, which is installed on the build machines. `signoff run` judges every row of the specification, and for the drawn OTA also its DRC, LVS and extracted figures. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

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

Each process at its recorded code at the supply and temperature ends, and each block's shortest bench at the crossed corners (the corners are in `benches/corners.toml`):

    make ends
    make crossed

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block: bootstrap_switch, cap_array, mdac, ota, bias, comparator, flash, phase_gen, gates, stage |
| `benches/` | ngspice testbenches, with generated stimuli in `benches/stimuli/`, and the corners run outside sign-off |
| `benhold/` | measurement code, trim search and mismatch command |
| `scripts/` | gm/ID and delay table generators, stimulus and trim-code generators, the OTA layout script |
| `tables/` | generated gm/ID and delay tables |
| `trim/` | recorded trim codes and the generated deck include |
| `signoff/` | sign-off configuration, the copy of the locked limits, the pending list |
| `doc/` | design review, block figures, trim windows, corner tables, CPU times, the layout picture and design failure notes |
| `tests/` | pytest tests of the measurement and trim code, and the planted faults in `tests/faults/` |
