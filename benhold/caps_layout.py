"""Nominal Cs/Cf ratio of the drawn MDAC against its schematic"""

import os
import re
import sys

from . import decks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "caps.sp")
SCHEMATIC = [os.path.join(ROOT, "ip", "bootstrap_switch.sp"), os.path.join(ROOT, "ip", "mdac.sp")]


def ratio(folder, name, netlists):
    """Cs/Cf of the caps bench on the given netlists of the MDAC."""
    with open(DECK) as handle:
        body = handle.read().splitlines()[1:]
    header = [f"Benhold capacitor array, {name}", f".include {os.environ['SIGNOFF_HEADER']}"]
    text = "\n".join(header + [f".include {path}" for path in netlists] + body) + "\n"
    decks.simulate(folder, name, text)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        found = re.search(r"^ratio\s*=\s*(\S+)\s*$", handle.read(), re.M)
    if not found:
        raise RuntimeError(f"caps_layout: no ratio in {name}.log")
    return float(found[1])


def main():
    folder = decks.run_folder("caps_layout")

    # Run the bench on the netlist under sign-off, then on the schematic
    print("caps_layout: the MDAC as signoff supplies it", flush=True)
    drawn = ratio(folder, "drawn", [os.environ["SIGNOFF_NETLIST"]])
    print("caps_layout: the MDAC's schematic", flush=True)
    schematic = ratio(folder, "schematic", SCHEMATIC)

    shift = 100 * (drawn / schematic - 1)
    print(f"ratio_drawn = {drawn:.8f}")
    print(f"ratio_schematic = {schematic:.8f}")
    print(f"ratio_shift_signed_pct = {shift:.5f}")
    print(f"ratio_shift_pct = {abs(shift):.5f}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(str(error))
