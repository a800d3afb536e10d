"""Dynamic and static figures of the model's 10-bit output at each corner"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure, model

SAMPLES = 1024
SAMPLE_RATE = 1.0 / model.PERIOD
AMPLITUDE = 0.49
# Inputs near 12.03125, 29.5 and 70 MHz, each moved to the nearest odd number of cycles in 1024
# samples so that every sample lands on its own phase
FREQUENCIES = (12.03125e6, 29.5e6, 70.0e6)
# Static linearity from a slow ramp, 16 conversions a code over a little more than full scale
RAMP_PER_CODE = 16
RAMP_SPAN = 0.505


def coherent_cycles(frequency, samples=SAMPLES):
    """Odd cycle count nearest to `frequency` in a record of `samples` conversions."""
    cycles = int(round(frequency * samples / SAMPLE_RATE))
    if cycles % 2 == 0:
        cycles += 1 if frequency * samples / SAMPLE_RATE >= cycles else -1
    return cycles


def spectrum_figures(codes, cycles):
    """SNDR, SFDR and ENOB of a coherent 10-bit record."""
    codes = np.asarray(codes, dtype=float)
    sndr = model.sndr_db(codes, cycles)
    return {"sndr_db": sndr, "sfdr_db": measure.sfdr_db(codes, measure.aliased_bin(cycles, codes.size)),
            "enob": (sndr - 1.76) / 6.02}


def linearity(codes, bits=10):
    """Worst DNL and INL in LSB from the code histogram of a uniform ramp, end codes left out."""
    codes = np.asarray(codes, dtype=int)
    counts = np.bincount(codes, minlength=2 ** bits)[1:-1].astype(float)
    if counts.mean() < 4:
        raise measure.MeasureError("the ramp is too short for a code histogram")
    dnl = counts / counts.mean() - 1.0
    inl = np.cumsum(dnl)
    inl -= 0.5 * (inl.max() + inl.min())
    return {"dnl_lsb": float(np.max(np.abs(dnl))), "inl_lsb": float(np.max(np.abs(inl))),
            "missing_codes": int(np.count_nonzero(counts == 0))}


def characterise(folder):
    """Every figure of the model at the corner whose parameters the run folder holds."""
    folder = os.path.abspath(folder)
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    if not os.path.exists(os.path.join(folder, "benhold_parameters.sv")):
        raise measure.MeasureError(f"{folder} holds no model parameters; run the model bench first")
    program = model.compile_model(folder, root)
    rows = []
    for frequency in FREQUENCIES:
        cycles = coherent_cycles(frequency)
        tone = cycles * SAMPLE_RATE / SAMPLES
        print(f"model_spectra: {os.path.basename(folder)}, {tone / 1e6:.5f} MHz", flush=True)
        result = model.run_model(program, folder, f"spectrum_{cycles}",
                                 [f"+frequency={tone:.9e}", f"+amplitude={AMPLITUDE}",
                                  f"+conversions={SAMPLES}", "+noise"])
        rows.append({"frequency_mhz": tone / 1e6, **spectrum_figures(result["code"], cycles)})

    print(f"model_spectra: {os.path.basename(folder)}, ramp", flush=True)
    levels = np.linspace(-RAMP_SPAN, RAMP_SPAN, RAMP_PER_CODE * 1024)
    np.savetxt(os.path.join(folder, "ramp_levels.txt"), levels, fmt="%.9f")
    ramp = model.run_model(program, folder, "ramp", ["+levels=ramp_levels.txt"])
    return rows, linearity(ramp["code"])


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m benhold.model_spectra RUN_FOLDER [RUN_FOLDER ...]", file=sys.stderr)
        return 2
    # One corner a thread, each running its own simulator process
    with ThreadPoolExecutor(max_workers=len(argv) - 1) as pool:
        results = list(pool.map(characterise, argv[1:]))
    for folder, (rows, static) in zip(argv[1:], results):
        corner = os.path.basename(os.path.normpath(folder))
        for row in rows:
            print(f"{corner} {row['frequency_mhz']:.5f} MHz: SNDR {row['sndr_db']:.2f} dB, "
                  f"SFDR {row['sfdr_db']:.2f} dB, ENOB {row['enob']:.2f}")
        print(f"{corner} ramp: DNL {static['dnl_lsb']:.3f} LSB, INL {static['inl_lsb']:.3f} LSB, "
              f"{static['missing_codes']} missing codes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
