"""Conversion sampling and raw file tests"""

import struct

import numpy as np
import pytest

from benhold.conversions import crossings, extract
from benhold.measure import MeasureError
from benhold.rawfile import RawError, read_raw

VDD = 1.8
NS = 1e-9


def pulse(time, starts, stops):
    level = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        level[(time >= start) & (time < stop)] = VDD
    return level


def synthetic(levels):
    """Three conversions with known edges: sample at 53.5 ns, strobe at 65 ns, read at 103.7 ns."""
    count = len(levels)
    time = np.arange(0, (count * 100 + 10) * NS, 0.01 * NS)
    periods = np.arange(count) * 100 * NS
    wave = {
        "time": time,
        "v(xdut.ph1e)": pulse(time, periods + 5 * NS, periods + 53.5 * NS),
        "v(xdut.strobe)": pulse(time, periods + 65 * NS, periods + 104 * NS),
        "v(p2e)": pulse(time, periods + 56 * NS, periods + 103.7 * NS),
    }
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = periods[index]
        source[(time >= start) & (time < start + 100 * NS)] = level
        hold = (time >= start + 55 * NS) & (time < start + 70 * NS)
        residue = (time >= start + 70 * NS) & (time < start + 105 * NS)
        output[hold] = level + 0.002
        output[residue] = 2 * level - 0.25
    wave["v(src_p)"] = 0.8 + source / 2
    wave["v(src_n)"] = 0.8 - source / 2
    wave["v(outp)"] = 0.8 + output / 2
    wave["v(outn)"] = 0.8 - output / 2
    wave["v(dhi)"] = np.full_like(time, VDD)
    wave["v(dlo)"] = np.full_like(time, VDD)
    return wave


def test_extract_reads_each_instant():
    levels = [0.2, 0.3, 0.4]
    records = extract(synthetic(levels), VDD)
    assert records["sample_time"] == pytest.approx(np.array([53.5, 153.5, 253.5]) * NS, abs=0.02 * NS)
    assert records["vin"] == pytest.approx(levels)
    assert records["vhold"] == pytest.approx(np.array(levels) + 0.002)
    assert records["vres"] == pytest.approx(2 * np.array(levels) - 0.25)
    assert list(records["dhi"]) == [1, 1, 1]


def test_extract_fails_on_missing_or_undecided_nodes():
    wave = synthetic([0.2, 0.3])
    del wave["v(xdut.strobe)"]
    with pytest.raises(MeasureError):
        extract(wave, VDD)
    wave = synthetic([0.2, 0.3])
    wave["v(dlo)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(MeasureError):
        extract(wave, VDD)
    wave = synthetic([0.2, 0.3])
    wave["v(xdut.strobe)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        extract(wave, VDD)


def test_crossings_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 0.0, 1.0])
    assert crossings(time, values, 0.5, rising=True) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([1.5])


def write_binary_raw(path, names, table, truncate=0):
    header = (
        "Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        f"No. Variables: {len(names)}\nNo. Points: {len(table)}\nVariables:\n"
        + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names))
        + "Binary:\n"
    )
    body = b"".join(struct.pack("<" + "d" * len(names), *row) for row in table)
    with open(path, "wb") as handle:
        handle.write(header.encode() + body[: len(body) - truncate])


def test_raw_reader_binary(tmp_path):
    path = tmp_path / "a.raw"
    write_binary_raw(path, ["time", "v(OUTP)"], [(0.0, 0.1), (1e-9, 0.2), (2e-9, -0.3)])
    wave = read_raw(path)
    assert wave["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert wave["v(outp)"] == pytest.approx([0.1, 0.2, -0.3])


def test_raw_reader_rejects_truncated_and_missing(tmp_path):
    path = tmp_path / "b.raw"
    write_binary_raw(path, ["time", "v(a)"], [(0.0, 0.1), (1e-9, 0.2)], truncate=3)
    with pytest.raises(RawError):
        read_raw(path)
    with pytest.raises(RawError):
        read_raw(tmp_path / "none.raw")
    (tmp_path / "c.raw").write_text("Title: x\ngarbage\n")
    with pytest.raises(RawError):
        read_raw(tmp_path / "c.raw")


def test_power_of_known_currents():
    from benhold.post import power_mw
    time = np.linspace(0, 1e-6, 1001)
    wave = {"time": time, "i(vdd)": np.where(time < 0.5e-6, -1e-3, -0.5e-3),
            "i(vrefp_src)": np.full_like(time, -10e-6), "i(vrefn_src)": np.full_like(time, 10e-6),
            "i(vcm_src)": np.zeros_like(time), "i(vcmx_src)": np.zeros_like(time)}
    # supply: 0.75 mA average over 0 to 1 us; from 200 ns it is (0.3 * 1 + 0.5 * 0.5) / 0.8 mA
    expected = 1.8 * (0.3 * 1e-3 + 0.5 * 0.5e-3) / 0.8 + 10e-6 * 1.05 + 10e-6 * 0.55
    assert power_mw(wave, 1.8) == pytest.approx(1e3 * expected, rel=2e-3)
    del wave["i(vcm_src)"]
    with pytest.raises(MeasureError):
        power_mw(wave, 1.8)


def shifted_common_mode(levels, hold_shifts, residue_shifts):
    """synthetic() with the output common mode moved by a known amount in each hold and residue."""
    wave = synthetic(levels)
    time = wave["time"]
    for index, (hold_shift, residue_shift) in enumerate(zip(hold_shifts, residue_shifts)):
        start = index * 100 * NS
        hold = (time >= start + 55 * NS) & (time < start + 70 * NS)
        residue = (time >= start + 70 * NS) & (time < start + 105 * NS)
        for window, shift in ((hold, hold_shift), (residue, residue_shift)):
            wave["v(outp)"][window] += shift
            wave["v(outn)"][window] += shift
    return wave


def test_common_mode_at_strobe_and_residue():
    from benhold.post import common_mode_figures
    for hold_shifts, residue_shifts in (([0.012, -0.004], [-0.007, 0.003]),
                                        ([-0.004, 0.012], [0.003, -0.007])):
        records = extract(shifted_common_mode([0.2, 0.3], hold_shifts, residue_shifts), VDD)
        assert records["cm_hold"] == pytest.approx(0.8 + np.array(hold_shifts), abs=1e-9)
        figures = common_mode_figures(records)
        assert figures["cm_strobe_mv"] == pytest.approx(12.0, abs=1e-6)
        assert figures["cm_residue_mv"] == pytest.approx(7.0, abs=1e-6)


def test_common_mode_needs_both_outputs():
    wave = synthetic([0.2, 0.3])
    del wave["v(outn)"]
    with pytest.raises(MeasureError):
        extract(wave, VDD)


def test_residue_is_read_as_p2e_starts_to_fall():
    wave = synthetic([0.2, 0.3])
    time = wave["time"]
    for start in (103.2 * NS, 203.2 * NS):
        edge = (time >= start) & (time < start + NS)
        wave["v(p2e)"][edge] = VDD * (1 - (time[edge] - start) / NS)
        kicked = (time >= start + 0.5 * NS) & (time < start + 1.5 * NS)
        wave["v(outp)"][kicked] -= 0.013
        wave["v(outn)"][kicked] -= 0.013
    records = extract(wave, VDD)
    assert records["cm_res"] == pytest.approx([0.8, 0.8], abs=1e-9)
    assert records["vres"] == pytest.approx([2 * 0.2 - 0.25, 2 * 0.3 - 0.25], abs=1e-9)
