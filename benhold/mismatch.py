"""Short record of the full stage at its recorded trim code"""

import csv
import os
import sys

import numpy as np

from . import decks, measure, stimuli, trim
from .conversions import extract, print_figures, take
from .post import common_mode_figures
from .rawfile import read_raw

LIMIT = 0.002


def recorded_code(process, seed, table):
    """(code, status) recorded for this die, or for its process when seed is empty.

    A rejected die gives the code of its process, so that its record still runs.
    """
    with open(table, newline="") as handle:
        rows = list(csv.DictReader(handle))
    found = {(row["process"], row["seed"]): row for row in rows}
    row = found.get((process, seed))
    if row is None:
        raise measure.MeasureError(f"{table}: no code recorded for {process} seed '{seed}'")
    if row["status"] == "trimmed":
        return int(row["code"]), "trimmed"
    if row["status"] != "rejected":
        raise measure.MeasureError(f"{table}: unknown status {row['status']!r}")
    process_row = found.get((process, ""))
    if process_row is None or process_row["status"] != "trimmed":
        raise measure.MeasureError(f"{table}: no trimmed code for process {process}")
    return int(process_row["code"]), "rejected"


def figures(records, status):
    """Figures of one record; a rejected die fails its sample whatever its record shows."""
    outcome = trim.judge(records)
    accepted = status == "trimmed"
    return {
        "within_2mv": int(accepted and outcome["residue_error"] <= LIMIT),
        "decisions_right": int(accepted and outcome["decisions_right"]),
        "record_pass": int(accepted and outcome["passed"]),
        "rejected": int(not accepted),
        "residue_error_mv": 1e3 * outcome["residue_error"],
        "hold_error_mv": 1e3 * outcome["hold_error"],
        "cm_strobe_offset_mv": 1e3 * float(np.mean(records["cm_hold"] - stimuli.VCM)),
        **common_mode_figures(records),
    }


def main():
    folder = decks.run_folder("mismatch")
    root = os.getcwd()
    process = os.environ["SIGNOFF_PROCESS"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, status = recorded_code(process, seed, os.path.join(root, "trim", "codes.csv"))
    print(f"mismatch: {process} seed {seed or 'none'} at trim code {code} ({status})", flush=True)

    levels = stimuli.mismatch_levels()
    deck = decks.stage_deck("Benhold mismatch sample", root, "mismatch", decks.record_stop(levels),
                            [(code, "mismatch.raw")])
    decks.simulate(folder, "mismatch", deck)
    wave = read_raw(os.path.join(folder, "mismatch.raw"))
    records = take(extract(wave, vdd), stimuli.WARMUP, levels.size)

    print_figures({**figures(records, status), "trim_code": code, "seed": int(seed or 0)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
