"""Mismatch sample tests"""

import numpy as np
import pytest

from benhold import mismatch, stimuli, trim
from benhold.measure import MeasureError
from test_trim import die

HEADER = "process,seed,code,window_low,window_high,status\n"


def table(tmp_path, rows):
    path = tmp_path / "codes.csv"
    path.write_text(HEADER + "".join(row + "\n" for row in rows))
    return str(path)


def test_code_of_the_die_and_of_its_process(tmp_path):
    rows = ["ss,,3,1,5,trimmed", "ss,7,4,2,6,trimmed", "ss,9,-1,-1,-1,rejected", "tt,,5,3,7,trimmed"]
    for ordered in (rows, list(reversed(rows))):
        path = table(tmp_path, ordered)
        assert mismatch.recorded_code("ss", "7", path) == (4, "trimmed")
        assert mismatch.recorded_code("ss", "", path) == (3, "trimmed")
        assert mismatch.recorded_code("ss", "9", path) == (3, "rejected")


def test_missing_die_or_process_fails(tmp_path):
    path = table(tmp_path, ["tt,,5,3,7,trimmed", "ss,9,-1,-1,-1,rejected"])
    with pytest.raises(MeasureError):
        mismatch.recorded_code("ss", "7", path)
    with pytest.raises(MeasureError):
        mismatch.recorded_code("ss", "9", path)
    with pytest.raises(MeasureError):
        mismatch.recorded_code("ff", "", table(tmp_path, ["tt,,5,3,7,trimmed", "ff,,4,2,6,garbled"]))


def with_common_mode(records, hold, residue):
    return {**records, "cm_hold": stimuli.VCM + np.asarray(hold), "cm_res": stimuli.VCM + np.asarray(residue)}


def test_figures_of_a_good_die():
    records = die(4)
    size = records["vin"].size
    hold = np.linspace(-0.006, 0.002, size)
    figures = mismatch.figures(with_common_mode(records, hold, np.full(size, 0.003)), "trimmed")
    assert figures["within_2mv"] == 1
    assert figures["decisions_right"] == 1
    assert figures["record_pass"] == 1
    assert figures["rejected"] == 0
    assert figures["hold_error_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["cm_strobe_offset_mv"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["cm_strobe_mv"] == pytest.approx(6.0, abs=1e-6)
    assert figures["cm_residue_mv"] == pytest.approx(3.0, abs=1e-6)


def test_rejected_die_and_wrong_decisions_fail_their_sample():
    records = die(4)
    flat = np.zeros(records["vin"].size)
    figures = mismatch.figures(with_common_mode(records, flat, flat), "rejected")
    assert (figures["within_2mv"], figures["decisions_right"], figures["rejected"]) == (0, 0, 1)
    assert figures["residue_error_mv"] < 2.0
    figures = mismatch.figures(with_common_mode(die(4, offset=0.070), flat, flat), "trimmed")
    assert figures["decisions_right"] == 0
    assert figures["within_2mv"] == 1


def test_record_keeps_the_reversal_and_the_decision_points():
    levels = stimuli.mismatch_levels()
    assert stimuli.WARMUP + levels.size <= 6
    assert abs(levels[0]) == pytest.approx(0.49)
    assert stimuli.MISMATCH_LEAD == pytest.approx(-levels[0])
    for point in trim.DECISION_POINTS:
        assert np.any(np.isclose(levels, point))

    points, conversions = stimuli.staircase_pwl(levels, lead=stimuli.MISMATCH_LEAD)
    assert conversions == stimuli.WARMUP + levels.size
    assert points[0][1] == pytest.approx(stimuli.MISMATCH_LEAD)
    assert points[-1][1] == pytest.approx(levels[-1])
