"""Mismatch sample of the full stage at its recorded trim code"""

import csv
import os
import sys

from . import decks, measure, stimuli
from .conversions import extract, print_figures, take
from .rawfile import read_raw

LIMIT = 0.002


def recorded_code(process, seed, table):
    """Code recorded for this die, else for its process, else for tt; with the source of the choice."""
    with open(table, newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row["status"] == "trimmed"]
    for key, source in (((process, seed), "die"), ((process, ""), "process"), (("tt", ""), "typical")):
        for row in rows:
            if (row["process"], row["seed"]) == key:
                return int(row["code"]), source
    raise measure.MeasureError(f"{table}: no trimmed code for {process} seed {seed} or for tt")


def main():
    folder = decks.run_folder("mismatch")
    root = os.getcwd()
    process = os.environ["SIGNOFF_PROCESS"]
    seed = os.environ.get("SIGNOFF_SEED", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, source = recorded_code(process, seed, os.path.join(root, "trim", "codes.csv"))
    print(f"mismatch: {process} seed {seed or 'none'} at trim code {code}, the code of the {source}",
          flush=True)

    levels = stimuli.trim_levels()
    deck = decks.stage_deck("Benhold mismatch sample", root, "trim", decks.record_stop(levels),
                            [(code, "mismatch.raw")])
    decks.simulate(folder, "mismatch", deck)
    wave = read_raw(os.path.join(folder, "mismatch.raw"))
    records = take(extract(wave, vdd), stimuli.WARMUP, levels.size)
    decision = measure.decision_code(records["dhi"], records["dlo"])
    residue, _, _, _ = measure.residue_error(records["vin"], records["vres"], decision, stimuli.VREF)
    decision_error = measure.decision_error(records["vin"], records["dhi"], records["dlo"])

    print_figures({"within_2mv": int(residue <= LIMIT), "residue_error_mv": 1e3 * residue,
                   "decision_error_mv": 1e3 * decision_error, "trim_code": code, "seed": int(seed or 0)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
