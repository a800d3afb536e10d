"""Trim search over the 3-bit hold delay"""

import csv
import os
import sys

import numpy as np

from . import decks, measure, stimuli
from .conversions import extract, print_figures, take
from .rawfile import read_raw

CODES = range(8)
# The flash needs the held output within 15 mV of the input, offset included. The search also
# needs the hold settled to 2 mV after the full-scale reversal, the die's offset taken out, so that
# the short end of each window lies inside the range: with 15 mV alone the shortest code (about
# 7 ns) already passed at tt, ss and fs.
HOLD_LIMIT = 0.015
HOLD_SETTLING_LIMIT = 0.002
RESIDUE_LIMIT = 0.001
DECISION_POINTS = {0.185: 1, -0.185: -1, 0.065: 0, -0.065: 0}
CM_STROBE_LIMIT = 0.015
CM_RESIDUE_LIMIT = 0.010


def judge(records):
    """Figures of one code and whether it passes.

    A code passes on hold error, residue error, the decisions at +-0.185 V and +-0.065 V, and the
    output common mode at the strobe and at the residue instant, which the stage holds near VCM for
    every code of the window.
    """
    vin = records["vin"]
    code = measure.decision_code(records["dhi"], records["dlo"])
    residue, _, _, _ = measure.residue_error(vin, records["vres"], code, stimuli.VREF)
    hold = measure.hold_error(vin, records["vhold"])
    settling = measure.hold_settling_error(vin, records["vhold"])
    decisions_right = True
    for level, expected in DECISION_POINTS.items():
        matches = np.isclose(vin, level, atol=1e-4)
        if not np.any(matches):
            raise measure.MeasureError(f"the record has no point at {level} V")
        decisions_right &= bool(np.all(code[matches] == expected))
    cm_strobe = measure.common_mode_error(records["cm_hold"], stimuli.VCM)
    cm_residue = measure.common_mode_error(records["cm_res"], stimuli.VCM)
    passed = (hold <= HOLD_LIMIT and settling <= HOLD_SETTLING_LIMIT and residue <= RESIDUE_LIMIT
              and decisions_right
              and cm_strobe <= CM_STROBE_LIMIT and cm_residue <= CM_RESIDUE_LIMIT)
    return {"hold_error": hold, "hold_settling": settling, "residue_error": residue,
            "decisions_right": decisions_right,
            "common_mode": cm_strobe, "common_mode_residue": cm_residue, "passed": passed}


def judge_wave(wave, vdd):
    """Judge one code from its transient, after the warm-up conversions."""
    return judge(take(extract(wave, vdd), stimuli.TRIM_WARMUP, stimuli.trim_levels().size))


def choose(passed):
    """(code, low, high) of the longest passing run, or None when no code passes."""
    best = None
    start = None
    for code, ok in enumerate(list(passed) + [False]):
        if ok and start is None:
            start = code
        if not ok and start is not None:
            if best is None or code - start > best[1] - best[0] + 1:
                best = (start, code - 1)
            start = None
    if best is None:
        return None
    low, high = best
    return low + (high - low) // 2, low, high


def run(folder, root):
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = decks.record_stop(stimuli.trim_levels(), stimuli.TRIM_WARMUP)
    runs = [(code, f"trim_{code}.raw") for code in CODES]
    print("trim: converting the record at codes 0 to 7", flush=True)
    deck = decks.stage_deck("Benhold trim search", root, "trim", stop, runs, settled=False)
    decks.simulate(folder, "trim", deck)
    return judge_folder(folder, vdd)


def judge_folder(folder, vdd):
    """Judge the eight stored transients of one search."""
    outcomes = []
    for code in CODES:
        outcome = judge_wave(read_raw(os.path.join(folder, f"trim_{code}.raw")), vdd)
        print(f"trim: code {code} hold {1e3 * outcome['hold_error']:.2f} mV, settling "
              f"{1e3 * outcome['hold_settling']:.2f} mV, residue "
              f"{1e3 * outcome['residue_error']:.3f} mV, decisions "
              f"{'right' if outcome['decisions_right'] else 'wrong'}, common mode at the strobe "
              f"{1e3 * outcome['common_mode']:.1f} mV, at the residue instant "
              f"{1e3 * outcome['common_mode_residue']:.1f} mV, {'pass' if outcome['passed'] else 'fail'}",
              flush=True)
        outcomes.append(outcome)
    return outcomes


def write_result(folder, process, seed, outcomes):
    """Record the chosen code of one search in its run folder, and print it."""
    chosen = choose(outcome["passed"] for outcome in outcomes)
    code, low, high = chosen if chosen is not None else (-1, -1, -1)
    status = "rejected" if chosen is None else "trimmed"
    with open(os.path.join(folder, "trim_result.csv"), "w") as handle:
        handle.write("process,seed,code,window_low,window_high,status\n")
        handle.write(f"{process},{seed},{code},{low},{high},{status}\n")
    print_figures({"rejected": int(chosen is None), "code": code, "window_low": low, "window_high": high})


def folder_vdd(folder):
    """The supply of a stored search, from the header that signoff wrote into its folder."""
    with open(os.path.join(folder, "header.spice")) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0] == ".param" and fields[1].startswith("vdd="):
                return float(fields[1][4:])
    raise measure.MeasureError(f"{folder}: header.spice sets no vdd")


def rejudge(folders):
    """Judge stored searches again with the rules of this file, without simulating.

    Each folder keeps its eight transients, its header and its trim_result.csv, whose process and
    seed are kept while code, window and status are rewritten.
    """
    for folder in folders:
        with open(os.path.join(folder, "trim_result.csv"), newline="") as handle:
            previous = list(csv.DictReader(handle))
        if len(previous) != 1:
            raise measure.MeasureError(f"{folder}: expected one row in trim_result.csv")
        print(f"trim: judging {folder} again", flush=True)
        outcomes = judge_folder(folder, folder_vdd(folder))
        write_result(folder, previous[0]["process"], previous[0]["seed"], outcomes)
    return 0


def main(argv):
    if argv[1:2] == ["--judge"]:
        if len(argv) < 3:
            print("usage: python3 -m benhold.trim [--judge FOLDER...]", file=sys.stderr)
            return 2
        return rejudge(argv[2:])
    folder = decks.run_folder("trim")
    outcomes = run(folder, os.getcwd())
    write_result(folder, os.environ.get("SIGNOFF_PROCESS", ""), os.environ.get("SIGNOFF_SEED", ""),
                 outcomes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
