"""Full-stage decks for the command benches"""

import os
import subprocess

from . import stimuli

SAVED = ".save v(src_p) v(src_n) v(outp) v(outn) v(dhi) v(dlo) v(p2e) v(xdut.ph1e) v(xdut.strobe)"


def run_folder(bench):
    """Run folder that signoff gives a command bench; outside signoff the bench stops."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit(f"{bench}: run through signoff, which sets SIGNOFF_DIR")
    return folder


def record_stop(levels, warmup=stimuli.WARMUP):
    """End of a record of `levels` after the warm-up conversions."""
    return stimuli.record_stop(warmup + len(levels))


def stage_deck(title, root, stimulus, stop, runs, settled=True):
    """Deck converting `stimulus` once for each (trim code, raw file) in runs, in one ngspice process.

    The header and netlist come from signoff, so the mismatch sample holds across the runs. A settled
    deck starts with the common-mode loop settled; the trim search starts from the bare operating point.
    """
    lines = [
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {root}/ip/stage.sp",
        f".include {root}/ip/flash.sp",
        f".param trim_code={runs[0][0]}",
        f".include {root}/benches/supply.inc",
        f".include {root}/benches/stage_fixture.inc",
        f".include {root}/benches/stimuli/{stimulus}.inc",
        *([f".include {root}/benches/settled_start.inc"] if settled else []),
        SAVED,
        ".control",
        "set filetype=binary",
    ]
    for code, raw in runs:
        lines += [f"alterparam trim_code={code}", "reset", f"tran 1n {stop:.4e}", f"write {raw}",
                  "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    """Run a deck in folder; a failing ngspice raises."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode}); see {name}.log")
