"""Merged extraction tests"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "layout"))

import extract  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts", "layout", "extract.py")

# Three fingers of one device, the last one turned, a shorted dummy, a capacitor unit, a shorted
# dummy unit and a wire capacitor
MAGIC = """* NGSPICE file created from pair_flat.ext - technology: sky130A

.subckt pair_flat
X0 out in tail tail sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.35
X1 out in tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X2 tail in out tail sky130_fd_pr__pfet_01v8_lvt ad=6 pd=40
+ as=3 ps=20 w=10 l=0.35
X3 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=153.7 ps=1.09074k w=10 l=0.35
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5
C0 in out 0.25f
C1 in tail 0
.ends
"""


def merged_text(ports=("in", "out", "tail", "vss"), equivalents=()):
    elements = extract.read_netlist(MAGIC)
    return extract.write_netlist("pair", list(ports), elements, list(equivalents), "pair, test")[0]


def instance(text, model):
    lines = [line for line in text.splitlines() if model in line]
    assert len(lines) == 1, lines
    return extract.Element(lines[0])


def test_numbers_with_suffixes():
    assert extract.number("1.09074k") == pytest.approx(1090.74)
    assert extract.number("0.25f") == pytest.approx(0.25e-15)
    assert extract.number("2meg") == pytest.approx(2e6)
    with pytest.raises(extract.ExtractionError):
        extract.number("1.2.3")


def test_fingers_merge_with_their_junction_totals():
    text = merged_text()
    print(text)
    pair = instance(text, "pfet_01v8_lvt")
    assert pair.nodes == ["out", "in", "tail", "tail"]
    assert pair.params["m"] == "3" and pair.params["mult"] == "3"
    assert float(pair.params["w"]) == 10
    # drain on out: 2.9 + 1.45 + 3 from the turned finger's source
    assert 3 * float(pair.params["ad"]) == pytest.approx(7.35)
    assert 3 * float(pair.params["as"]) == pytest.approx(8.9)
    assert 3 * float(pair.params["pd"]) == pytest.approx(50.87)
    assert 3 * float(pair.params["ps"]) == pytest.approx(60.58)


def test_dummy_dropped_and_subckt_in_port_order():
    text = merged_text(ports=("tail", "vss", "out", "in"))
    print(text)
    assert text.splitlines()[1] == ".subckt pair tail vss out in"
    assert sum(line.startswith("X") for line in text.splitlines()) == 2
    assert "tail tail tail tail" not in text
    assert instance(text, "cap_mim").nodes == ["out", "vss"]
    assert "vss vss" not in text
    assert "C0 in out 0.25f" in text
    assert "in tail 0" not in text


def test_label_joined_to_another_is_tied():
    text = merged_text(ports=("in", "out", "tail", "vss", "bias"), equivalents=[{"bias", "tail"}])
    assert "Rtie0 bias tail 1m" in text


def test_missing_port_fails():
    with pytest.raises(extract.ExtractionError, match="vdd"):
        merged_text(ports=("in", "out", "vdd"))


def test_garbled_netlist_fails():
    with pytest.raises(extract.ExtractionError):
        extract.read_netlist(MAGIC.replace("w=10 l=0.35\nX1", "w= l=0.35\nX1"))
    with pytest.raises(extract.ExtractionError):
        extract.read_netlist("* nothing here\n")
    broken = MAGIC.replace(" ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10", " w=10")
    with pytest.raises(extract.ExtractionError, match="no ad"):
        extract.merge_fingers(extract.read_netlist(broken))


def test_ports_from_schematic():
    text = ".subckt other a b\n.ends\n.subckt pair in out\n+ tail vss\nx1 out in tail tail m\n.ends\n"
    assert extract.subckt_ports(text, "pair") == ["in", "out", "tail", "vss"]
    with pytest.raises(extract.ExtractionError):
        extract.subckt_ports(text, "missing")


def test_missing_layout_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "nothing", "--gds", str(tmp_path / "nothing.gds"),
                           "--out", str(tmp_path / "nothing.spice")], capture_output=True, text=True)
    print(done.stdout, done.stderr)
    assert done.returncode != 0
    assert "no file" in done.stderr
    assert not (tmp_path / "nothing.spice").exists()
