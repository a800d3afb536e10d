"""Model against the transistors on an IF sine"""

import os
import sys

import numpy as np

from . import decks, measure, model, stimuli
from .conversions import extract, print_figures, take
from .mismatch import recorded_code
from .rawfile import read_raw

TRANSISTOR_FILE = "transistors.txt"
COLUMNS = ["sample_time", "vin", "vhold", "vres", "dhi", "dlo"]


def transistor_record(folder, root, code, vdd):
    """Convert the IF sine on the transistors and store its conversions in the run folder."""
    conversions = stimuli.WARMUP + stimuli.IF_SAMPLES
    print(f"model_if: converting {conversions} conversions of the IF sine on the transistors at trim code "
          f"{code}", flush=True)
    deck = decks.stage_deck("Benhold IF record", root, "model_if", stimuli.record_stop(conversions),
                            [(code, "model_if.raw")])
    decks.simulate(folder, "record", deck)
    wave = read_raw(os.path.join(folder, "model_if.raw"))
    records = take(extract(wave, vdd, source=stimuli.if_source), stimuli.WARMUP, stimuli.IF_SAMPLES)
    np.savetxt(os.path.join(folder, TRANSISTOR_FILE), np.column_stack([records[key] for key in COLUMNS]),
               fmt="%.12e", header=" ".join(COLUMNS))
    return records


def stored_transistors(folder):
    path = os.path.join(folder, TRANSISTOR_FILE)
    if not os.path.exists(path):
        raise measure.MeasureError(f"{path} is missing; run the model_if bench first")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (stimuli.IF_SAMPLES, len(COLUMNS)):
        raise measure.MeasureError(f"{path}: expected {stimuli.IF_SAMPLES} rows of {len(COLUMNS)} columns")
    records = {key: data[:, index] for index, key in enumerate(COLUMNS)}
    for key in ("dhi", "dlo"):
        records[key] = records[key].astype(int)
    return records


def stored_blocks(folder):
    """Figures of the block benches from their logs in the run folder."""
    figures = {}
    for bench in model.BLOCKS:
        path = os.path.join(folder, bench, f"{bench}.log")
        if not os.path.exists(path):
            raise measure.MeasureError(f"{path} is missing; run the model_if bench first")
        with open(path) as handle:
            figures[bench] = model.read_figures(handle.read())
    return figures


def model_record(folder, root):
    """Parameters from the stored block benches, and the IF sine converted on the model."""
    values = model.parameters(stored_blocks(folder), folder)
    corner = os.path.basename(os.path.normpath(folder))
    model.write_package(os.path.join(folder, "benhold_parameters.sv"), values, corner)
    program = model.compile_model(folder, root)
    records = model.run_model(program, folder, "model_if",
                              [f"+frequency={stimuli.IF_FREQUENCY:.9e}", f"+amplitude={stimuli.IF_AMPLITUDE}",
                               f"+conversions={stimuli.WARMUP + stimuli.IF_SAMPLES}"])
    return {key: value[stimuli.WARMUP:] for key, value in records.items()}


def side_fit(records):
    """Input gain, delay and per-conversion errors of the residue and of the held output."""
    code = measure.decision_code(records["dhi"], records["dlo"])
    gain, delay, _, errors = measure.fit_gain_delay(records["sample_time"], records["vres"], code,
                                                   stimuli.VREF, stimuli.if_source)
    # The held output is the sampled input, so it is fitted as a residue of code 0 at half scale
    held_gain, held_delay, _, held_errors = measure.fit_gain_delay(
        records["sample_time"], 2.0 * records["vhold"], np.zeros(code.size, dtype=int), stimuli.VREF,
        stimuli.if_source)
    return {"code": code, "gain": gain, "delay": delay, "errors": errors,
            "held_gain": held_gain, "held_delay": held_delay, "held_errors": 0.5 * held_errors}


def judge(folder, root):
    """Figures of one corner's run folder, from its stored transistor record and block benches."""
    folder = os.path.abspath(folder)
    corner = os.path.basename(os.path.normpath(folder))
    transistors = side_fit(stored_transistors(folder))
    model_side = side_fit(model_record(folder, root))

    # Write each conversion of both sides for reading beside the waveforms
    table = np.column_stack([np.arange(transistors["code"].size), transistors["code"], model_side["code"],
                             1e3 * transistors["held_errors"], 1e3 * model_side["held_errors"],
                             1e3 * transistors["errors"], 1e3 * model_side["errors"]])
    np.savetxt(os.path.join(folder, "model_if_conversions.txt"), table, fmt="%.4f",
               header="conversion D_transistors D_model held_error_transistors_mv held_error_model_mv "
                      "residue_error_transistors_mv residue_error_model_mv")

    figures = {}
    for side, fit in (("transistor", transistors), ("model", model_side)):
        figures[f"{side}_gain"] = fit["gain"]
        figures[f"{side}_delay_ps"] = 1e12 * fit["delay"]
        figures[f"{side}_residual_mv"] = 1e3 * float(np.max(np.abs(fit["errors"])))
        figures[f"{side}_held_delay_ps"] = 1e12 * fit["held_delay"]
        figures[f"{side}_held_residual_mv"] = 1e3 * float(np.max(np.abs(fit["held_errors"])))
        print(f"model_if: {corner}, {side}: gain {fit['gain']:.5f}, delay {1e12 * fit['delay']:.1f} ps, "
              f"residual {figures[f'{side}_residual_mv']:.3f} mV; held output delay "
              f"{1e12 * fit['held_delay']:.1f} ps, residual {figures[f'{side}_held_residual_mv']:.3f} mV",
              flush=True)
    figures["held_difference_mv"] = 1e3 * float(np.max(np.abs(transistors["held_errors"] -
                                                               model_side["held_errors"])))
    figures["conversion_difference_mv"] = 1e3 * model.largest_difference(transistors, model_side)
    print(f"model_if: {corner}, largest per-conversion difference of the residues "
          f"{figures['conversion_difference_mv']:.3f} mV", flush=True)
    return figures


def main():
    folder = os.path.abspath(decks.run_folder("model_if"))
    root = os.getcwd()
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, _ = recorded_code(os.environ["SIGNOFF_PROCESS"], "", os.path.join(root, "trim", "codes.csv"))

    # Block benches first and the record after, one simulator a corner, so that the three corners
    # run side by side on three cores
    for bench in model.BLOCKS:
        model.run_block(folder, root, bench, code)
    transistor_record(folder, root, code, vdd)

    print_figures(judge(folder, root))
    return 0


def summary(folders):
    """Judge stored runs again on the present model, without simulating the transistors."""
    root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
    failed = False
    for folder in folders:
        try:
            judge(folder, root)
        except (measure.MeasureError, RuntimeError, OSError) as error:
            print(f"model_if: {folder}: {error}", flush=True)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) > 1:
        sys.exit(summary(sys.argv[1:]))
    sys.exit(main())
