"""Trim search over the 3-bit hold delay"""

import os
import sys

import numpy as np

from . import decks, measure, stimuli
from .conversions import extract, print_figures, take
from .rawfile import read_raw

CODES = range(8)
HOLD_LIMIT = 0.015
RESIDUE_LIMIT = 0.001
DECISION_POINTS = {0.185: 1, -0.185: -1, 0.065: 0, -0.065: 0}


def judge(records):
    """Figures of one code and whether it passes.

    A code passes on hold error, residue error and the decisions at +-0.185 V and +-0.065 V.
    """
    vin = records["vin"]
    code = measure.decision_code(records["dhi"], records["dlo"])
    residue, _, _, _ = measure.residue_error(vin, records["vres"], code, stimuli.VREF)
    hold = measure.hold_error(vin, records["vhold"])
    decisions_right = True
    for level, expected in DECISION_POINTS.items():
        matches = np.isclose(vin, level, atol=1e-4)
        if not np.any(matches):
            raise measure.MeasureError(f"the record has no point at {level} V")
        decisions_right &= bool(np.all(code[matches] == expected))
    passed = hold <= HOLD_LIMIT and residue <= RESIDUE_LIMIT and decisions_right
    return {"hold_error": hold, "residue_error": residue, "decisions_right": decisions_right,
            "passed": passed}


def judge_wave(wave, vdd):
    """Judge one code from its transient, after the warm-up conversions."""
    records = take(extract(wave, vdd), stimuli.WARMUP, stimuli.trim_levels().size)
    # The common mode is printed beside each code and not judged by the search
    return {**judge(records), "common_mode": measure.common_mode_error(records["cm_hold"], stimuli.VCM)}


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
    stop = decks.record_stop(stimuli.trim_levels())
    runs = [(code, f"trim_{code}.raw") for code in CODES]
    print("trim: converting the record at codes 0 to 7", flush=True)
    decks.simulate(folder, "trim", decks.stage_deck("Benhold trim search", root, "trim", stop, runs))

    outcomes = []
    for code in CODES:
        outcome = judge_wave(read_raw(os.path.join(folder, f"trim_{code}.raw")), vdd)
        print(f"trim: code {code} hold {1e3 * outcome['hold_error']:.2f} mV, residue "
              f"{1e3 * outcome['residue_error']:.3f} mV, decisions "
              f"{'right' if outcome['decisions_right'] else 'wrong'}, common mode at the strobe "
              f"{1e3 * outcome['common_mode']:.1f} mV, {'pass' if outcome['passed'] else 'fail'}",
              flush=True)
        outcomes.append(outcome)
    return outcomes


def main():
    folder = decks.run_folder("trim")
    root = os.getcwd()
    outcomes = run(folder, root)
    chosen = choose(outcome["passed"] for outcome in outcomes)
    code, low, high = chosen if chosen is not None else (-1, -1, -1)
    status = "rejected" if chosen is None else "trimmed"
    with open(os.path.join(folder, "trim_result.csv"), "w") as handle:
        handle.write("process,seed,code,window_low,window_high,status\n")
        handle.write(f"{os.environ.get('SIGNOFF_PROCESS', '')},{os.environ.get('SIGNOFF_SEED', '')},"
                     f"{code},{low},{high},{status}\n")
    print_figures({"rejected": int(chosen is None), "code": code, "window_low": low, "window_high": high})
    return 0


if __name__ == "__main__":
    sys.exit(main())
