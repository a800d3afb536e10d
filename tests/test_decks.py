"""Stage deck tests"""

import collections
import os
import re
import tomllib

import pytest

from benhold import decks

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
STAGE_BENCHES = ["ramp", "sine", "startup"]
INCLUDE = re.compile(r"^\.include\s+(\S+)", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)


def subcircuits(root, lines, seen=()):
    """Names of every .subckt that lines define, through their includes inside the project."""
    names = []
    for line in lines:
        include = INCLUDE.match(line)
        if include:
            path = os.path.normpath(os.path.join(root, include.group(1).strip("\"'")))
            if not os.path.abspath(path).startswith(os.path.abspath(root) + os.sep):
                continue
            if path in seen:
                raise AssertionError(f"{path} includes itself")
            with open(path) as handle:
                names += subcircuits(root, handle.read().splitlines(), (*seen, path))
            continue
        definition = SUBCIRCUIT.match(line)
        if definition:
            names.append(definition.group(1).lower())
    return names


def supplied_cells(config="signoff/benhold.toml"):
    """Cells that the sign-off configuration supplies to every deck."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        settings = tomllib.load(handle)
    return {name.lower() for name in settings["library"]["cells"]} | {
        cell["name"].lower() for cell in settings.get("cell", [])}


def check_deck(root, lines, supplied):
    """Fail on a subcircuit that the deck defines twice or that sign-off already supplies."""
    names = subcircuits(root, lines)
    twice = sorted(name for name, count in collections.Counter(names).items() if count > 1)
    if twice:
        raise AssertionError(f"defined twice: {', '.join(twice)}")
    again = sorted(set(names) & supplied)
    if again:
        raise AssertionError(f"defined in the deck and supplied by sign-off: {', '.join(again)}")
    return names


def command_deck_lines(monkeypatch, settled):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nowhere/cells.spice")
    text = decks.stage_deck("Test deck", ".", "mismatch", 1e-6, [(3, "a.raw"), (4, "b.raw")], settled)
    return text.splitlines()


@pytest.mark.parametrize("bench", STAGE_BENCHES)
def test_plain_stage_decks_define_each_subcircuit_once(bench):
    print(f"decks: checking benches/{bench}.sp")
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        names = check_deck(ROOT, handle.read().splitlines(), supplied_cells())
    assert "stage" in names and "flash" in names


@pytest.mark.parametrize("settled", [True, False])
def test_command_stage_decks_define_each_subcircuit_once(monkeypatch, settled):
    lines = command_deck_lines(monkeypatch, settled)
    names = check_deck(ROOT, lines, supplied_cells())
    assert "stage" in names and "flash" in names


def test_each_schematic_defines_its_cell_once():
    with open(os.path.join(ROOT, "signoff/benhold.toml"), "rb") as handle:
        settings = tomllib.load(handle)
    files = {cell["name"]: cell["schematic"] for cell in settings["cell"] if "schematic" in cell}
    for cell in settings["library"]["cells"]:
        path = files.get(cell, settings["library"]["schematic"].format(cell=cell))
        print(f"decks: {cell} in {path}")
        with open(os.path.join(ROOT, path)) as handle:
            names = subcircuits(ROOT, handle.read().splitlines())
        assert names.count(cell) == 1
        assert len(names) == len(set(names))


def test_deck_with_a_second_definition_fails(tmp_path):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "block.sp").write_text(".subckt block a b\nr1 a b 1k\n.ends block\n")
    (tmp_path / "ip" / "copy.sp").write_text(".SUBCKT Block a b\nr1 a b 2k\n.ends block\n")
    once = ["Title", ".include ip/block.sp"]
    assert check_deck(str(tmp_path), once, set()) == ["block"]
    for order in (["ip/block.sp", "ip/copy.sp"], ["ip/copy.sp", "ip/block.sp"]):
        with pytest.raises(AssertionError, match="defined twice: block"):
            check_deck(str(tmp_path), ["Title"] + [f".include {path}" for path in order], set())


def test_deck_defining_a_supplied_cell_fails(tmp_path):
    (tmp_path / "gates.sp").write_text(".subckt inv a y\n.ends inv\n")
    with pytest.raises(AssertionError, match="supplied by sign-off: inv"):
        check_deck(str(tmp_path), ["Title", ".include gates.sp"], {"inv", "nand2"})


def test_missing_include_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_deck(str(tmp_path), ["Title", ".include ip/none.sp"], set())


def test_later_codes_alone_expand_the_netlist_again(monkeypatch):
    lines = command_deck_lines(monkeypatch, True)
    control = lines[lines.index(".control"):]
    assert control.count("reset") == 1
    assert control.index("alterparam trim_code=4") < control.index("reset") < control.index("write b.raw")
    assert control.index("write a.raw") < control.index("alterparam trim_code=4")
    assert ".param trim_code=3" in lines


def test_one_code_expands_the_netlist_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nowhere/cells.spice")
    lines = decks.stage_deck("Test deck", ".", "mismatch", 1e-6, [(5, "a.raw")]).splitlines()
    assert "reset" not in lines and not any(line.startswith("alterparam") for line in lines)
    assert ".param trim_code=5" in lines and "write a.raw" in lines
