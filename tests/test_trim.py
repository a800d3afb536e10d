"""Trim search tests"""

import numpy as np
import pytest

from benhold import stimuli, trim
from benhold.measure import MeasureError
from test_conversions import VDD, synthetic


def die(code, window=(2, 6), offset=0.0, cm_strobe=0.0, cm_residue=0.0):
    """Records of a synthetic die: short codes leave the hold unsettled, long ones the residue."""
    low, high = window
    vin = stimuli.trim_levels()
    hold_error = 0.030 if code < low else 0.001
    residue_error = 0.003 if code > high else 0.0002
    vhold = vin + hold_error * np.sign(vin)
    dhi = (vhold > 0.125 + offset).astype(int)
    dlo = (vhold > -0.125 + offset).astype(int)
    vres = 2 * vin - (dhi + dlo - 1) * stimuli.VREF + residue_error * np.sign(vin) + 0.004
    return {"vin": vin, "vhold": vhold, "vres": vres, "dhi": dhi, "dlo": dlo,
            "cm_hold": np.full(vin.size, stimuli.VCM + cm_strobe),
            "cm_res": np.full(vin.size, stimuli.VCM + cm_residue)}


def search(**kwargs):
    return trim.choose(trim.judge(die(code, **kwargs))["passed"] for code in trim.CODES)


def test_known_window():
    assert search(window=(2, 6)) == (4, 2, 6)
    assert search(window=(3, 6)) == (4, 3, 6)


def test_windows_in_both_orders():
    assert trim.choose([True, True, False, False, True, True, True, True]) == (5, 4, 7)
    assert trim.choose([True, True, True, True, False, False, True, True]) == (1, 0, 3)


def test_comparator_offset_of_20_mv_keeps_the_code():
    assert search(window=(2, 6), offset=0.020) == (4, 2, 6)
    assert search(window=(2, 6), offset=-0.020) == (4, 2, 6)


def test_no_passing_code_is_rejected():
    assert trim.choose([False] * 8) is None
    assert search(window=(8, 7)) is None


def test_wrong_decision_fails_a_code():
    records = die(4, offset=0.070)
    assert not trim.judge(records)["decisions_right"]
    assert not trim.judge(records)["passed"]


def test_common_mode_fails_a_code():
    assert trim.judge(die(4))["passed"]
    assert not trim.judge(die(4, cm_strobe=0.016))["passed"]
    assert trim.judge(die(4, cm_strobe=-0.014))["passed"]
    assert not trim.judge(die(4, cm_residue=-0.011))["passed"]


def test_judge_wave_reads_hold_and_decisions():
    levels = list(stimuli.trim_levels())
    wave = synthetic([levels[0]] * stimuli.TRIM_WARMUP + levels)
    outcome = trim.judge_wave(wave, VDD)
    # the synthetic stage decides D = +1 at every level
    assert outcome["hold_error"] == pytest.approx(0.002, abs=1e-6)
    assert not outcome["decisions_right"]
    assert not outcome["passed"]


def test_garbled_waveform_fails():
    levels = list(stimuli.trim_levels())
    wave = synthetic([levels[0]] * stimuli.TRIM_WARMUP + levels)
    wave["v(dhi)"] = np.full_like(wave["time"], 0.9)
    with pytest.raises(MeasureError):
        trim.judge_wave(wave, VDD)
    short = synthetic(levels[:4])
    with pytest.raises(MeasureError):
        trim.judge_wave(short, VDD)


def test_stored_search_reads_its_supply(tmp_path):
    (tmp_path / "header.spice").write_text("* ss27\n.temp 27\n.param vdd=1.62\n")
    assert trim.folder_vdd(str(tmp_path)) == pytest.approx(1.62)
    (tmp_path / "header.spice").write_text("* ss27\n.temp 27\n")
    with pytest.raises(MeasureError):
        trim.folder_vdd(str(tmp_path))


def test_offset_of_the_hold_is_not_settling():
    records = die(4)
    records["vhold"] = records["vhold"] + 0.010
    outcome = trim.judge(records)
    assert outcome["hold_error"] == pytest.approx(0.011, abs=1e-6)
    assert outcome["hold_settling"] == pytest.approx(0.001, abs=1e-6)
    assert outcome["passed"]
    records["vhold"] = records["vhold"] + 0.005
    assert not trim.judge(records)["passed"]
