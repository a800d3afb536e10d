#!/usr/bin/env python3
"""Hold delay table"""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "delay_table"
TABLE = ROOT / "tables" / "delay_ramp.csv"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Match the cell sizes in ip/phase_gen.sp
UNIT_UM = 4.4
REFERENCE_UNITS = 12
CLEAR_NS = 0.55
CLOCK_HIGH_NS = 50.0

# The capacitor corner follows the process, as in the sign-off corners
CAPACITOR = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS_C = [-40, 27, 85]
SUPPLIES_V = [1.62, 1.8, 1.98]
SIDES_UM = [0, 3, 4, 4.4, 5, 6, 8, 10, 12, 14, 15]

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
JOBS = 2


def header(title, process, vdd, temp):
    """Model includes of one corner, in the order that signoff writes them."""
    capacitor = CAPACITOR[process]
    rescap = RESCAP[capacitor]
    lines = [f"* {title}"]
    lines += [f".param {name}={value}" for name, value in
              [("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1),
               ("process_mc_factor", 1), ("mismatch_factor", 1)]]
    lines += [f".include {MODELS}/continuous/parameters_fet_{process}.spice",
              f".include {MODELS}/continuous/parameters_res_{capacitor}.spice",
              f".include {MODELS}/continuous/parameters_cap_{capacitor}.spice"]
    lines += [f".include {MODELS}/continuous/models_{part}.spice"
              for part in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]]
    lines += [f".include {MODELS}/corners/{process}.spice",
              f".include {MODELS}/corners/{process}/specialized_cells.spice",
              f".include {MODELS}/rescap/{rescap}.spice",
              f".include {MODELS}/rescap/{rescap}__lin.spice",
              ".option reltol=1e-4", f".temp {temp}", f"vdd vdd 0 {vdd}"]
    return lines


def mos(name, drain, gate, source, body, model, width, length):
    area = width * 0.29
    perimeter = 2 * width + 0.58
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} "
            f"w={width} l={length} ad={area:.4f} as={area:.4f} "
            f"pd={perimeter:.3f} ps={perimeter:.3f}")


def inverter(name, a, y, wn=0.5, wp=1.0):
    return [mos(f"{name}p", y, a, "vdd", "vdd", "pfet_01v8", wp, 0.15),
            mos(f"{name}n", y, a, "0", "0", "nfet_01v8", wn, 0.15)]


# One cell: the shared source charges the reference over the clock high time,
# then the ramp, and sinks to ground in between; the comparator ends the delay
def cell(index, side):
    n = f"_{index}"
    lines = [
        f"ibias{n} bias{n} 0 10u",
        mos(f"diode{n}", f"bias{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt", 4, 1),
        mos(f"source{n}", f"tail{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt", 4, 2),
        mos(f"comparetail{n}", f"ctail{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt", 4, 1),
        mos(f"gainload{n}", f"gain{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt", 4, 1),
        mos(f"switchref{n}", f"ref{n}", "charge_n", f"tail{n}", "vdd", "pfet_01v8", 1, 0.15),
        mos(f"clear{n}", f"ref{n}", "clear", "0", "0", "nfet_01v8", 6, 0.15),
        mos(f"switchramp{n}", f"ramp{n}", "start_n", f"tail{n}", "vdd", "pfet_01v8", 1, 0.15),
        mos(f"switchidle{n}", "0", "idle_n", f"tail{n}", "vdd", "pfet_01v8", 1, 0.15),
        mos(f"reset{n}", f"ramp{n}", "start_n", "0", "0", "nfet_01v8", 0.5, 0.15),
        mos(f"in1{n}", f"ca{n}", f"ramp{n}", f"ctail{n}", f"ctail{n}", "pfet_01v8_lvt", 2, 0.5),
        mos(f"in2{n}", f"cout{n}", f"ref{n}", f"ctail{n}", f"ctail{n}", "pfet_01v8_lvt", 2, 0.5),
        mos(f"mirrora{n}", f"ca{n}", f"ca{n}", "0", "0", "nfet_01v8_lvt", 2, 1),
        mos(f"mirrorb{n}", f"cout{n}", f"ca{n}", "0", "0", "nfet_01v8_lvt", 2, 1),
        mos(f"gain{n}", f"gain{n}", f"cout{n}", "0", "0", "nfet_01v8_lvt", 2, 0.5),
        f"cwire{n} ramp{n} 0 2f",
        f"cwireref{n} ref{n} 0 2f",
    ]
    lines += inverter(f"inva{n}", f"gain{n}", f"crossed{n}")
    lines += inverter(f"invb{n}", f"crossed{n}", f"out{n}")
    lines += [f"xcref{n}_{unit} ref{n} 0 sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM} l={UNIT_UM}"
              for unit in range(REFERENCE_UNITS)]
    if side > 0:
        lines.append(f"xcramp{n} ramp{n} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    return lines


def deck(process, vdd, temp):
    lines = header("hold delay sweep", process, vdd, temp)

    # Clear from 5 ns, charge the reference until the clock falls, start the ramp 2 ns later
    clear_end = 5 + CLEAR_NS
    clock_fall = 5 + CLOCK_HIGH_NS
    start = clock_fall + 2
    lines += [
        f"vclear clear 0 pwl(0 0 5n 0 5.05n {vdd} {clear_end}n {vdd} {clear_end + 0.05}n 0)",
        f"vcharge charge_n 0 pwl(0 {vdd} {clear_end}n {vdd} {clear_end + 0.05}n 0 "
        f"{clock_fall}n 0 {clock_fall + 0.05}n {vdd})",
        f"vstart start_n 0 pwl(0 {vdd} {start}n {vdd} {start + 0.05}n 0)",
        f"vidle idle_n 0 pwl(0 0 {clear_end}n 0 {clear_end + 0.05}n {vdd} {clock_fall}n {vdd} "
        f"{clock_fall + 0.05}n 0 {start}n 0 {start + 0.05}n {vdd})",
    ]
    for index, side in enumerate(SIDES_UM):
        lines += cell(index, side)
    lines.append(f".tran 10p {start + 60}n")
    for index, _ in enumerate(SIDES_UM):
        lines.append(f".meas tran delay_{index} trig v(start_n) val={vdd / 2} fall=1 "
                     f"targ v(out_{index}) val={vdd / 2} fall=1")
        lines.append(f".meas tran reference_{index} find v(ref_{index}) at={start}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def rows_at(process, vdd, temp):
    folder = WORK / f"{process}_{vdd}_{temp}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(deck(process, vdd, temp))
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed at {process} {vdd} V {temp} C, see {folder / 'sweep.log'}")

    values = {}
    for name, index, value in re.findall(r"^(delay|reference)_(\d+)\s*=\s*([-+0-9.eE]+)",
                                         result.stdout, re.M):
        values[(name, int(index))] = float(value)
    rows = []
    for index, side in enumerate(SIDES_UM):
        if ("delay", index) not in values or ("reference", index) not in values:
            sys.exit(f"measure {index} failed at {process} {vdd} V {temp} C")
        rows.append([process, vdd, temp, side, round(values[("delay", index)] * 1e9, 4),
                     round(values[("reference", index)], 4)])
    print(f"{process} {vdd} V {temp:>3} C: reference {rows[0][5]:.3f} V, "
          f"{rows[0][4]:.2f} ns with no capacitor, {rows[-1][4]:.2f} ns at {rows[-1][3]} um",
          flush=True)
    return rows


def main():
    jobs = [(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES_V
            for temp in TEMPS_C]
    print(f"sweeping {len(jobs)} corners of {len(SIDES_UM)} ramp capacitors", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(lambda job: rows_at(*job), jobs))
    rows = [row for part in parts for row in part]

    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with TABLE.open("w", newline="") as handle:
        handle.write("# generated by scripts/delay_table.py\n")
        writer = csv.writer(handle)
        writer.writerow(["process", "vdd_v", "temp_c", "mim_side_um", "delay_ns", "reference_v"])
        writer.writerows(rows)
    print(f"wrote {TABLE.relative_to(ROOT)}, {len(rows)} rows")

    # Report the spread of each capacitor over the corners
    for index, side in enumerate(SIDES_UM):
        delays = [row[4] for row in rows if row[3] == side]
        print(f"{side} um: {min(delays):.2f} to {max(delays):.2f} ns")


if __name__ == "__main__":
    main()
