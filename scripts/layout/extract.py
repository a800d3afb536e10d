#!/usr/bin/env python3
"""Extraction of a drawn cell with its fingers merged"""

import argparse
import os
import re
import subprocess
import sys
from collections import OrderedDict

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# Extract capacitance only, one device a finger, from the flattened cell
MAGIC_SCRIPT = """crashbackups stop
drc off
if {{[catch {{
    gds read {gds}
    if {{[cellname list exists {cell}] eq 0}} {{ error "the GDS has no cell {cell}" }}
    load {cell}
    select top cell
    expand
    flatten {flat}
    load {flat}
    select top cell
    extract do local
    extract no resistance
    extract do capacitance
    extract do coupling
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o {flat}.spice
}} problem]}} {{
    puts "EXTRACTION FAILED: $problem"
}} else {{
    puts "EXTRACTION DONE"
}}
quit -noprompt
"""

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+")
JUNCTIONS = ("ad", "as", "pd", "ps")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class ExtractionError(Exception):
    pass


def log(message):
    print(f"extract: {message}", flush=True)


def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not found:
        raise ExtractionError(f"not a number: {text!r}")
    return float(found[1]) * SUFFIXES.get(found[2], 1.0)


def spice_lines(text):
    """Logical lines of a SPICE file, with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subckt_ports(text, cell):
    for line in spice_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if ports:
                return ports
    raise ExtractionError(f"no .subckt {cell} with ports")


class Element:
    def __init__(self, line):
        words = line.split()
        self.name = words[0]
        self.params = OrderedDict()
        plain = []
        for word in words[1:]:
            if "=" in word:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise ExtractionError(f"garbled parameter {word!r} in {line!r}")
                self.params[key.lower()] = value
            else:
                plain.append(word)
        if self.name[0].upper() == "X":
            if len(plain) < 2:
                raise ExtractionError(f"instance without nodes or model: {line!r}")
            self.nodes, self.model = plain[:-1], plain[-1]
        else:
            if len(plain) < 3:
                raise ExtractionError(f"element without two nodes and a value: {line!r}")
            self.nodes, self.model = plain[:2], " ".join(plain[2:])

    @property
    def is_mos(self):
        return self.name[0].upper() == "X" and bool(MOS.fullmatch(self.model)) and len(self.nodes) == 4

    def text(self, name):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return " ".join(filter(None, [name, *self.nodes, self.model, values]))


def read_netlist(text):
    """(elements, other cards) of the one subcircuit that Magic writes."""
    elements, inside, seen = [], False, False
    for line in spice_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if seen:
                raise ExtractionError("more than one subcircuit in Magic's netlist")
            inside = seen = True
        elif word == ".ends":
            inside = False
        elif inside and not word.startswith("."):
            elements.append(Element(line))
        elif word not in (".end",):
            raise ExtractionError(f"unexpected line in Magic's netlist: {line!r}")
    if not seen:
        raise ExtractionError("Magic's netlist holds no subcircuit")
    return elements


def is_dummy(element):
    """A transistor or capacitor unit with every terminal on one net, such as the array's dummy ring."""
    return element.name[0].upper() == "X" and len(set(element.nodes)) == 1


def merge_fingers(elements):
    """MOSFETs in parallel become one instance with m, and their junctions keep Magic's totals.

    Magic's own merge keeps the first finger's ad and as for all, which moved whole junctions between
    nets, so fingers that share model, sizes, gate, body and the pair of channel nets are added up
    here instead.
    """
    groups, others = OrderedDict(), []
    for element in elements:
        if not element.is_mos:
            others.append(element)
            continue
        drain, gate, source, body = element.nodes
        missing = [key for key in ("w", "l", *JUNCTIONS) if key not in element.params]
        if missing:
            raise ExtractionError(f"{element.name} has no {', '.join(missing)}")
        sizes = tuple((key, number(value)) for key, value in element.params.items()
                      if key not in (*JUNCTIONS, "m", "mult"))
        key = (element.model, gate, body, tuple(sorted((drain, source))), sizes)
        groups.setdefault(key, []).append(element)

    merged = []
    for fingers in groups.values():
        first = fingers[0]
        drain, _, source, _ = first.nodes
        count, totals = 0.0, dict.fromkeys(JUNCTIONS, 0.0)
        for finger in fingers:
            copies = number(finger.params.get("m", "1"))
            count += copies
            turned = finger.nodes[0] != drain
            for key in JUNCTIONS:
                side = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if turned else key
                totals[key] += copies * number(finger.params[side])
        one = Element(first.text(first.name))
        for key in JUNCTIONS:
            one.params[key] = f"{totals[key] / count:.8g}"
        if count != 1:
            # The kit's mismatch scales with w * l * mult, so mult keeps one draw for all fingers as small as theirs.
            one.params["m"] = f"{count:g}"
            one.params["mult"] = f"{count:g}"
        merged.append(one)
    return merged, others


def equivalent_names(ext_text):
    """Groups of labels that Magic found on one net."""
    groups = []
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
        joined = [group for group in groups if first in group or second in group]
        union = {first, second}.union(*joined)
        groups = [group for group in groups if group not in joined] + [union]
    return groups


def write_netlist(cell, ports, elements, equivalents, title):
    mos, others = merge_fingers([element for element in elements if not is_dummy(element)])
    nodes = {node for element in [*mos, *others] for node in element.nodes}

    # Tie each label that another label's name took over
    ties = []
    for group in equivalents:
        present = sorted(name for name in group if name in nodes)
        for name in sorted(group - nodes):
            if present:
                ties.append((name, present[0]))
    named = nodes | {name for name, _ in ties}
    missing = [port for port in ports if port not in named]
    if missing:
        raise ExtractionError(f"ports not found in the layout: {' '.join(missing)}")

    lines = [f"* {title}", f".subckt {cell} {' '.join(ports)}"]
    mos.sort(key=lambda element: (element.model, element.nodes))
    lines += [element.text(f"X{n}") for n, element in enumerate(mos)]
    devices = sorted((element for element in others if element.name[0].upper() != "C"),
                     key=lambda element: (element.name[0].upper(), element.model, element.nodes))
    lines += [element.text(f"{element.name[0].upper()}{n}") for n, element in enumerate(devices, len(mos))]
    capacitors = sorted((element for element in others if element.name[0].upper() == "C" and number(element.model)),
                        key=lambda element: (sorted(element.nodes), element.model))
    lines += [element.text(f"C{n}") for n, element in enumerate(capacitors)]
    lines += [f"Rtie{n} {name} {net} 1m" for n, (name, net) in enumerate(ties)]
    lines += [f".ends {cell}", ""]
    return "\n".join(lines), len(mos), len(devices), len(capacitors)


def run_magic(cell, gds, folder):
    flat = f"{cell}_flat"
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(gds), cell=cell, flat=flat))
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.exists(rcfile):
        raise ExtractionError(f"no Magic setup at {rcfile}")
    log_path = os.path.join(folder, "extract.log")
    for stale in (f"{flat}.spice", f"{flat}.ext"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    with open(log_path, "w") as handle:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"], cwd=folder,
                              stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=600)
    with open(log_path) as handle:
        text = handle.read()
    failed = re.search(r"^EXTRACTION FAILED: (.*)$", text, re.M)
    if done.returncode or failed or "EXTRACTION DONE" not in text:
        reason = failed[1] if failed else f"Magic exited with {done.returncode}"
        raise ExtractionError(f"{reason}; see {log_path}")
    paths = [os.path.join(folder, f"{flat}.{suffix}") for suffix in ("spice", "ext")]
    for path in paths:
        if not os.path.exists(path):
            raise ExtractionError(f"Magic wrote no {path}; see {log_path}")
    with open(paths[0]) as spice, open(paths[1]) as ext:
        return spice.read(), ext.read()


def find_schematic(cell):
    """The file under ip/ that defines the cell, ip/CELL.sp first."""
    folder = os.path.join(ROOT, "ip")
    own = os.path.join(folder, f"{cell}.sp")
    candidates = [own] + sorted(os.path.join(folder, name) for name in os.listdir(folder) if name.endswith(".sp"))
    for path in candidates:
        if os.path.isfile(path) and re.search(rf"^\.subckt\s+{re.escape(cell)}\s", open(path).read(), re.M | re.I):
            return path
    return own


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--schematic", help="file with the .subckt line whose port order is kept (default: the file "
                        "under ip/ that defines CELL)")
    parser.add_argument("--out", help="default build/extraction/CELL.spice")
    options = parser.parse_args()
    cell = options.cell
    gds = options.gds or os.path.join(ROOT, "build", "gds", f"{cell}.gds")
    schematic = options.schematic or find_schematic(cell)
    out = options.out or os.path.join(ROOT, "build", "extraction", f"{cell}.spice")
    folder = os.path.join(os.path.dirname(os.path.abspath(out)), cell)

    try:
        # Read the port order
        for path in (gds, schematic):
            if not os.path.isfile(path):
                raise ExtractionError(f"no file {path}")
        with open(schematic) as handle:
            ports = subckt_ports(handle.read(), cell)

        # Extract every finger with Magic
        os.makedirs(folder, exist_ok=True)
        log(f"extracting {cell} from {os.path.relpath(gds, ROOT)} in Magic")
        spice, ext = run_magic(cell, gds, folder)
        elements = read_netlist(spice)
        fingers = sum(element.is_mos for element in elements)
        dummies = sum(is_dummy(element) for element in elements if element.is_mos)
        dummy_units = sum(is_dummy(element) for element in elements if not element.is_mos)
        if not fingers:
            raise ExtractionError("Magic found no transistor")

        # Merge the fingers and write the subcircuit
        title = f"{cell}, extracted by Magic with parallel fingers merged"
        text, transistors, devices, capacitors = write_netlist(cell, ports, elements, equivalent_names(ext), title)
    except (ExtractionError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"extract: {cell}: {error}")

    with open(out, "w") as handle:
        handle.write(text)
    log(f"{fingers} fingers ({dummies} shorted dummies dropped) became {transistors} transistors; "
        f"{devices} other devices ({dummy_units} shorted dummies dropped), {capacitors} wiring capacitors")
    if re.search(r"\bVSUBS\b", text):
        log("note: the substrate reaches no port and stays the inner node VSUBS")
    log(f"wrote {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    main()
