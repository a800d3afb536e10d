"""Model against the transistors on the IF sine"""

import os

import numpy as np
import pytest

from benhold import model, model_if, stimuli
from benhold.measure import MeasureError


def side(errors, code=None):
    errors = np.asarray(errors, dtype=float)
    return {"errors": errors, "code": np.zeros(errors.size, dtype=int) if code is None else np.asarray(code)}


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_in_both_orders(order):
    first = side([0.0001, -0.0002, 0.0, 0.0003])
    second = side([-0.0004, -0.0002, 0.0001, 0.0001])
    pair = (first, second) if order == 0 else (second, first)
    assert model.largest_difference(*pair) == pytest.approx(0.0005, abs=1e-12)


def test_largest_difference_of_other_decisions_or_lengths():
    first = side([0.0, 0.0, 0.0])
    assert model.largest_difference(first, side([0.0, 0.0, 0.0], code=[0, 1, 0])) == float("inf")
    with pytest.raises(MeasureError):
        model.largest_difference(first, side([0.0, 0.0]))


def test_stored_record_round_trip_and_bad_files(tmp_path):
    with pytest.raises(MeasureError):
        model_if.stored_transistors(str(tmp_path))

    count = stimuli.IF_SAMPLES
    times = stimuli.sampling_time(np.arange(count))
    vin = stimuli.if_source(times)
    data = np.column_stack([times, vin, vin, 2 * vin, vin > 0.125, vin > -0.125])
    path = os.path.join(tmp_path, model_if.TRANSISTOR_FILE)
    np.savetxt(path, data)
    records = model_if.stored_transistors(str(tmp_path))
    assert records["vres"] == pytest.approx(2 * vin)
    assert records["dhi"].dtype.kind == "i"

    np.savetxt(path, data[:-1])
    with pytest.raises(MeasureError):
        model_if.stored_transistors(str(tmp_path))
    np.savetxt(path, data[:, :-1])
    with pytest.raises(MeasureError):
        model_if.stored_transistors(str(tmp_path))
    with open(path, "w") as handle:
        handle.write("1.0 2.0 x 4.0 0 1\n")
    with pytest.raises(ValueError):
        model_if.stored_transistors(str(tmp_path))


def test_side_fit_of_a_known_record():
    times = stimuli.sampling_time(np.arange(stimuli.IF_SAMPLES))
    vin = 0.997 * stimuli.if_source(times - 190e-12)
    code = np.where(vin > 0.125, 1, np.where(vin > -0.125, 0, -1))
    records = {"sample_time": times, "vhold": vin + 0.001, "vres": 2 * vin - code * stimuli.VREF,
               "dhi": (code == 1).astype(int), "dlo": (code >= 0).astype(int)}
    fit = model_if.side_fit(records)
    assert fit["gain"] == pytest.approx(0.997, abs=1e-5)
    assert fit["delay"] == pytest.approx(190e-12, abs=0.2e-12)
    assert fit["held_delay"] == pytest.approx(190e-12, abs=0.2e-12)
    assert np.max(np.abs(fit["held_errors"])) < 1e-6


def test_stored_blocks_missing(tmp_path):
    with pytest.raises(MeasureError):
        model_if.stored_blocks(str(tmp_path))


def test_summary_fails_on_a_folder_without_a_run(tmp_path):
    assert model_if.summary([str(tmp_path)]) == 1
