#!/usr/bin/env python3
"""Hold delay ramp tables"""

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "delay_table"
THRESHOLD_TABLE = ROOT / "tables" / "delay_threshold.csv"
RAMP_TABLE = ROOT / "tables" / "delay_ramp.csv"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Match the cell sizes in ip/phase_gen.sp
MIRROR_W, MIRROR_L = 4.0, 1.0
SWITCH_W = 1.0
RESET_W = 0.5
DETECT_W, DETECT_L = 0.5, 0.65
LOAD_UA = 10.0

# The capacitor corner follows the process, as in the sign-off corners
CAPACITOR = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high",
          "low": "res_low__cap_low"}
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPS_C = [-40, 27, 85]
SUPPLIES_V = [1.62, 1.8, 1.98]
LENGTHS_UM = [0.5, 0.65, 1.0, 2.0]
DENSITIES_UA = [2, 4, 6, 8, 10, 12, 13, 14, 16, 18, 20, 25, 30]
SIDES_UM = [0, 2, 3, 4, 5, 6, 7, 8, 10, 12, 14]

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


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sweep.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice failed, see {folder / 'sweep.log'}")
    return result.stdout


# Detector threshold: VGS of the detecting nfet, diode-connected, at a current per square
def threshold_deck(process, temp):
    lines = header("detector threshold sweep", process, 1.8, temp)
    for index, length in enumerate(LENGTHS_UM):
        for step, density in enumerate(DENSITIES_UA):
            current = density * DETECT_W / length
            node = f"g_{index}_{step}"
            lines.append(f"i_{index}_{step} vdd {node} {current:.4g}u")
            lines.append(mos(f"m_{index}_{step}", node, node, "0", "0", "nfet_01v8",
                             DETECT_W, length))
    lines += [".control", "op"]
    lines += [f"print v(g_{index}_{step})" for index in range(len(LENGTHS_UM))
              for step in range(len(DENSITIES_UA))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_rows(process, temp):
    folder = WORK / f"threshold_{process}_{temp}"
    output = simulate(folder, threshold_deck(process, temp))
    values = {(int(a), int(b)): float(v) for a, b, v in
              re.findall(r"^v\(g_(\d+)_(\d+)\)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        for step, density in enumerate(DENSITIES_UA):
            if (index, step) not in values:
                sys.exit(f"threshold {length} um {density} uA missing at {process} {temp} C")
            rows.append([process, temp, length, density, round(values[(index, step)], 4)])
    return rows


# Ramp delay: mirror, ramp capacitor, detector and two inverters
def ramp_cell(index, side):
    n = f"_{index}"
    lines = [
        f"ibias{n} bias{n} 0 10u",
        mos(f"diode{n}", f"bias{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt", MIRROR_W, MIRROR_L),
        mos(f"source{n}", f"tail{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt", MIRROR_W, MIRROR_L),
        mos(f"load{n}", f"det{n}", f"bias{n}", "vdd", "vdd", "pfet_01v8_lvt",
            MIRROR_W * LOAD_UA / 10, MIRROR_L),
        mos(f"switch{n}", f"ramp{n}", "start", f"tail{n}", "vdd", "pfet_01v8", SWITCH_W, 0.15),
        mos(f"reset{n}", f"ramp{n}", "start", "0", "0", "nfet_01v8", RESET_W, 0.15),
        mos(f"detect{n}", f"det{n}", f"ramp{n}", "0", "0", "nfet_01v8", DETECT_W, DETECT_L),
        mos(f"invp{n}", f"mid{n}", f"det{n}", "vdd", "vdd", "pfet_01v8", 1.0, 0.15),
        mos(f"invn{n}", f"mid{n}", f"det{n}", "0", "0", "nfet_01v8", 0.5, 0.15),
        mos(f"outp{n}", f"out{n}", f"mid{n}", "vdd", "vdd", "pfet_01v8", 1.0, 0.15),
        mos(f"outn{n}", f"out{n}", f"mid{n}", "0", "0", "nfet_01v8", 0.5, 0.15),
        f"cout{n} out{n} 0 5f",
    ]
    if side > 0:
        lines.append(f"xcap{n} ramp{n} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    return lines


def ramp_deck(process, vdd, temp):
    lines = header("hold delay ramp sweep", process, vdd, temp)
    lines.append(f"vstart start 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 95n 0 95.1n {vdd})")
    for index, side in enumerate(SIDES_UM):
        lines += ramp_cell(index, side)
    lines.append(".tran 10p 100n")
    for index, _ in enumerate(SIDES_UM):
        lines.append(f".meas tran delay_{index} trig v(start) val={vdd / 2} fall=1 "
                     f"targ v(out_{index}) val={vdd / 2} fall=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ramp_rows(process, vdd, temp):
    folder = WORK / f"ramp_{process}_{vdd}_{temp}"
    output = simulate(folder, ramp_deck(process, vdd, temp))
    values = {int(index): float(value) for index, value in
              re.findall(r"^delay_(\d+)\s*=\s*([-+0-9.eE]+)", output, re.M)}
    rows = []
    for index, side in enumerate(SIDES_UM):
        if index not in values:
            sys.exit(f"delay measure {index} failed at {process} {vdd} V {temp} C")
        rows.append([process, vdd, temp, side, round(values[index] * 1e9, 4)])
    return rows


def write(path, columns, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# generated by scripts/delay_table.py\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"wrote {path.relative_to(ROOT)}, {len(rows)} rows", flush=True)


def main():
    # Sweep the detector threshold
    jobs = [(process, temp) for process in PROCESSES for temp in TEMPS_C]
    print(f"threshold: {len(jobs)} process and temperature points", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(lambda job: threshold_rows(*job), jobs))
    threshold = [row for part in parts for row in part]
    write(THRESHOLD_TABLE, ["process", "temp_c", "l_um", "id_per_square_ua", "vgs_v"], threshold)

    # Sweep the ramp at the supply and temperature ends
    jobs = [(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES_V
            for temp in TEMPS_C]
    print(f"ramp: {len(jobs)} corners of {len(SIDES_UM)} capacitors", flush=True)
    with ThreadPoolExecutor(JOBS) as pool:
        parts = list(pool.map(lambda job: ramp_rows(*job), jobs))
    ramp = [row for part in parts for row in part]
    write(RAMP_TABLE, ["process", "vdd_v", "temp_c", "mim_side_um", "delay_ns"], ramp)

    # Report the threshold spread at the chosen detector
    chosen = [row for row in threshold
              if row[2] == DETECT_L and row[3] == round(LOAD_UA * DETECT_L / DETECT_W)]
    if chosen:
        values = [row[4] for row in chosen]
        print(f"detector {DETECT_W}/{DETECT_L} at {LOAD_UA} uA: VGS {min(values):.3f} "
              f"to {max(values):.3f} V over process and temperature")

    # Report the slope and spread of the ramp delay
    for process in PROCESSES:
        for vdd in SUPPLIES_V:
            for temp in TEMPS_C:
                rows = [row for row in ramp if row[:3] == [process, vdd, temp]]
                small, large = rows[1], rows[-1]
                slope = (large[4] - small[4]) / (large[3] ** 2 - small[3] ** 2)
                print(f"{process} {vdd} V {temp:>3} C: {rows[0][4]:.2f} ns unloaded, "
                      f"{slope:.3f} ns/um2, {large[4]:.2f} ns at {large[3]} um")


if __name__ == "__main__":
    main()
