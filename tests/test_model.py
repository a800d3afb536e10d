"""Real-number model and its comparison with the transistors"""

import os

import numpy as np
import pytest

from benhold import measure, model, stimuli
from benhold.measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
VREF = stimuli.VREF


def ideal_code(vin):
    return np.where(vin > 0.125, 1, np.where(vin > -0.125, 0, -1))


def records(vin, errors, offset=0.0):
    """Records of a converter whose residue misses the ideal by `errors` plus a static offset."""
    code = ideal_code(vin)
    return {"vin": vin, "vres": 2 * vin - code * VREF + errors + offset,
            "dhi": (code == 1).astype(int), "dlo": (code >= 0).astype(int)}


# A loop fast enough that every phase has settled, with the given OTA gain
def parameters(gain=None, cs_over_cf=1.0, beta=0.5):
    return {
        "PI": np.pi, "STEP_PS": 20.0, "VREF": VREF,
        "TRACK_START_S": 3e-9, "SAMPLE_S": 51e-9, "TURN_OFF_S": 0.0, "AMPLIFY_START_S": 53e-9, "HOLD_DELAY_S": 19e-9,
        "DECISION_DELAY_S": 1.5e-9, "READ_S": 101e-9, "AMPLIFY_END_S": 102e-9,
        "TAU_INPUT_S": 100e-12, "INJECTION_OFFSET_V": 0.0, "INJECTION_GAIN": 0.0,
        "CS_OVER_CF": cs_over_cf, "TAU_REFERENCE_S": 50e-12, "VREF_DAC": VREF,
        "BETA_HOLD": 0.8, "BETA_AMPLIFY": beta,
        "CROSSOVER_HOLD_HZ": 200e6, "CROSSOVER_AMPLIFY_HZ": 100e6,
        "PHASE_MARGIN_HOLD_DEG": 75.0, "PHASE_MARGIN_AMPLIFY_DEG": 85.0,
        "OTA_INPUT_0_V": 0.0, "OTA_INPUT_1": 0.0 if gain is None else 1.0 / gain,
        "OTA_INPUT_2": 0.0, "OTA_INPUT_3": 0.0,
        "LINEAR_RANGE_V": 0.5, "TAIL_SHARE": 0.0, "TAIL_TAU_S": 3e-9,
        "THRESHOLD_HIGH_V": 0.125, "THRESHOLD_LOW_V": 0.125,
        "DECIDE_1MV_S": 0.6e-9, "DECIDE_TAU_S": 70e-12, "DECIDE_MIN_S": 0.0,
        "NOISE_INPUT_V": 0.0,
    }


def convert(folder, values, levels):
    model.write_package(os.path.join(folder, "benhold_parameters.sv"), values, "test")
    program = model.compile_model(str(folder), ROOT)
    np.savetxt(os.path.join(folder, "levels.txt"), levels, fmt="%.6f")
    return model.run_model(program, str(folder), "record", ["+levels=levels.txt"])


LEVELS = np.array([0.0, 0.49, -0.49, 0.3, -0.3, 0.135, -0.135, 0.115, -0.115])


def test_compare_known_difference_in_both_orders():
    vin = np.array([-0.3, -0.1, 0.0, 0.1, 0.3])
    first = records(vin, np.array([0.0001, 0.0, 0.0, 0.0, -0.0001]), offset=0.004)
    second = records(vin, np.array([0.0, 0.0, 0.0003, 0.0, 0.0]), offset=-0.002)
    forward = model.compare(first, second)
    backward = model.compare(second, first)
    # Each side's own offset is removed, so only the pattern counts
    assert forward["conversion_difference_mv"] == pytest.approx(0.25, abs=1e-6)
    assert backward["conversion_difference_mv"] == pytest.approx(0.25, abs=1e-6)
    assert forward["residue_error_mv"] == pytest.approx(0.1, abs=1e-6)
    assert forward["transistor_residue_error_mv"] == pytest.approx(0.15, abs=1e-6)
    assert forward["agreement_mv"] == pytest.approx(0.05, abs=1e-6)
    assert backward["agreement_mv"] == pytest.approx(0.05, abs=1e-6)


def test_compare_fails_on_a_different_decision():
    vin = np.array([-0.3, 0.0, 0.3])
    first = records(vin, np.zeros(3))
    second = records(vin, np.zeros(3))
    second["dhi"] = np.array([0, 0, 0])
    second["vres"] = 2 * vin - np.array([-1, 0, 0]) * VREF
    assert model.compare(first, second)["conversion_difference_mv"] == float("inf")


def test_compare_fails_on_records_of_different_length():
    vin = np.array([-0.3, 0.0, 0.3])
    with pytest.raises(MeasureError):
        model.compare(records(vin, np.zeros(3)), records(vin[:2], np.zeros(2)))


def test_sndr_of_an_ideal_10_bit_quantiser():
    samples = np.arange(1024)
    sine = 0.49 * np.sin(2 * np.pi * 1231 * samples / 1024)
    codes = np.clip(np.floor((sine + 0.5) * 1024), 0, 1023)
    assert model.sndr_db(codes, 1231) == pytest.approx(61.96 - 0.18, abs=0.5)
    half = np.clip(np.floor((sine / 2 + 0.5) * 1024), 0, 1023)
    assert model.sndr_db(half, 1231) == pytest.approx(model.sndr_db(codes, 1231) - 6.0, abs=1.0)


def test_sndr_fails_on_a_record_without_noise():
    samples = np.arange(64)
    with pytest.raises(MeasureError):
        model.sndr_db(np.sin(2 * np.pi * 5 * samples / 64), 5)


def test_figures_from_a_log_with_plot_prefixes():
    text = "junk line\nbeta_half = 0.4\ntran14.t_decide_ns = 6.05e-01\niladder  =  -9.7e-06 from= 1e-07\n"
    figures = model.read_figures(text)
    assert figures == {"beta_half": 0.4, "t_decide_ns": 0.605, "iladder": -9.7e-06}
    with pytest.raises(MeasureError):
        model.need({"ota_loop": figures}, "ota_loop", "beta_unity")


def test_transfer_fit_known_cubic_and_bad_files(tmp_path):
    vout = np.linspace(-0.5, 0.5, 21)
    vid = 1e-5 + vout / 8000 + 7e-5 * vout ** 3
    path = tmp_path / "transfer.txt"
    np.savetxt(path, np.column_stack([vout, vout, vout, vid]))
    coefficients = model.transfer_fit(str(path))
    assert coefficients == pytest.approx([1e-5, 1 / 8000, 0.0, 7e-5], abs=1e-9)
    np.savetxt(path, np.column_stack([vout, vout, vout, np.abs(vout) * 1e-3]))
    with pytest.raises(MeasureError):
        model.transfer_fit(str(path))
    np.savetxt(path, np.column_stack([vout, vout, vout, vid])[:4])
    with pytest.raises(MeasureError):
        model.transfer_fit(str(path))
    with pytest.raises(OSError):
        model.transfer_fit(str(tmp_path / "missing.txt"))


def test_settling_tail_of_a_known_step(tmp_path):
    time = np.linspace(0, 200e-9, 20001)
    after = np.clip(time - 10e-9, 0, None)
    vout = np.where(time < 10e-9, 0.0, -0.5 + 0.5 * 0.4 * np.exp(-after / 3.5e-9))
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([time, vout]))
    share, tau = model.settling_tail(str(path))
    assert share == pytest.approx(0.4, rel=1e-3)
    assert tau == pytest.approx(3.5e-9, rel=1e-3)

    ringing = np.where(time < 10e-9, 0.0, -0.5 + 0.2 * np.exp(-after / 3.5e-9) * np.cos(after / 2e-9))
    np.savetxt(path, np.column_stack([time, ringing]))
    assert model.settling_tail(str(path))[0] == 0.0
    flat = np.where(time < 10e-9, 0.0, 0.01)
    np.savetxt(path, np.column_stack([time, flat]))
    with pytest.raises(MeasureError):
        model.settling_tail(str(path))
    np.savetxt(path, np.column_stack([time, vout])[:50])
    with pytest.raises(MeasureError):
        model.settling_tail(str(path))


def test_model_slow_tail_lags_the_residue(tmp_path):
    values = parameters()
    values.update(TAIL_SHARE=0.4, TAIL_TAU_S=3.5e-9)
    result = convert(tmp_path, values, LEVELS)
    code = result["dhi"] + result["dlo"] - 1
    # The residue is read 101 - 53 - 19 - 1.5 = 27.5 ns after the dac edge
    step = 2 * LEVELS - code * VREF - result["vhold"]
    lag = 0.4 * np.exp(-27.5e-9 / 3.5e-9) * step
    assert result["vres"] - (2 * LEVELS - code * VREF) == pytest.approx(-lag, abs=2e-6)


def test_model_with_infinite_gain_converts_ideally(tmp_path):
    result = convert(tmp_path, parameters(), LEVELS)
    code = result["dhi"] + result["dlo"] - 1
    assert np.array_equal(code, ideal_code(LEVELS))
    assert result["vres"] == pytest.approx(2 * LEVELS - code * VREF, abs=2e-6)
    expected = np.clip(np.floor((LEVELS + 0.5) * 1024), 0, 1023)
    assert np.all(np.abs(result["code"] - expected) <= 1)


def test_model_finite_gain_and_ratio(tmp_path):
    gain, beta = 2000.0, 0.5
    result = convert(tmp_path, parameters(gain=gain, beta=beta), LEVELS)
    code = result["dhi"] + result["dlo"] - 1
    ideal = 2 * LEVELS - code * VREF
    assert result["vres"] == pytest.approx(ideal / (1 + 1 / (gain * beta)), abs=2e-6)

    ratio = 1.01
    result = convert(tmp_path, parameters(cs_over_cf=ratio), LEVELS)
    assert result["vres"] == pytest.approx((1 + ratio) * LEVELS - ratio * code * VREF, abs=2e-6)


def test_model_fails_without_its_levels(tmp_path):
    model.write_package(os.path.join(tmp_path, "benhold_parameters.sv"), parameters(), "test")
    program = model.compile_model(str(tmp_path), ROOT)
    with pytest.raises(RuntimeError):
        model.run_model(program, str(tmp_path), "record", ["+levels=missing.txt"])


def test_coherent_cycles_are_odd_and_nearest():
    from benhold import model_spectra
    assert model_spectra.coherent_cycles(12.03125e6) == 1233
    assert model_spectra.coherent_cycles(29.5e6) == 3021
    assert model_spectra.coherent_cycles(70e6) == 7169
    assert model_spectra.coherent_cycles(70e6 - 5e3) == 7167


def test_linearity_of_a_known_histogram():
    from benhold import model_spectra
    ideal = np.repeat(np.arange(1024), 16)
    assert model_spectra.linearity(ideal)["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    wide = np.concatenate([np.repeat(np.arange(1024), 16), np.full(16, 300)])
    figures = model_spectra.linearity(wide)
    assert figures["dnl_lsb"] == pytest.approx(1.0, abs=0.01)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=0.02)
    missing = ideal[ideal != 500]
    assert model_spectra.linearity(missing)["missing_codes"] == 1
    with pytest.raises(MeasureError):
        model_spectra.linearity(np.arange(1024))


def delay_figures(sampling_delay_ps, fall_ns=52.0):
    return {"sampling_delay": {"sampling_delay_ps": sampling_delay_ps, "p1e_fall_ns": fall_ns}}


@pytest.mark.parametrize("sampling_delay_ps, expected_ps", [(200.0, -60.0), (80.0, 60.0), (140.0, 0.0)])
def test_turn_off_from_the_sampling_delay(sampling_delay_ps, expected_ps):
    delay = model.turn_off(delay_figures(sampling_delay_ps), 140e-12)
    assert delay == pytest.approx(1e-12 * expected_ps, abs=1e-15)


def test_turn_off_fails_on_bad_figures():
    figures = delay_figures(200.0)
    del figures["sampling_delay"]["p1e_fall_ns"]
    with pytest.raises(MeasureError):
        model.turn_off(figures, 140e-12)
    with pytest.raises(MeasureError):
        model.turn_off(delay_figures(200.0, fall_ns=54.5), 140e-12)
    with pytest.raises(MeasureError):
        model.turn_off(delay_figures(-50.0), 140e-12)


@pytest.mark.parametrize("turn_off_ps", [-50.0, 40.0])
def test_model_delay_and_gain_on_the_if_sine(tmp_path, turn_off_ps):
    values = parameters(gain=1e6)
    values["TURN_OFF_S"] = 1e-12 * turn_off_ps
    model.write_package(os.path.join(tmp_path, "benhold_parameters.sv"), values, "test")
    program = model.compile_model(str(tmp_path), ROOT)
    result = model.run_model(program, str(tmp_path), "if",
                             [f"+frequency={stimuli.IF_FREQUENCY:.9e}", f"+amplitude={stimuli.IF_AMPLITUDE}",
                              "+conversions=17"])
    times = result["sample_time"][1:]
    code = measure.decision_code(result["dhi"][1:], result["dlo"][1:])
    gain, delay, _, _ = measure.fit_gain_delay(times, 2 * result["vhold"][1:], np.zeros(code.size, dtype=int),
                                               VREF, stimuli.if_source)
    tau = values["TAU_INPUT_S"]
    omega = 2 * np.pi * stimuli.IF_FREQUENCY
    assert delay == pytest.approx(np.arctan(omega * tau) / omega - 1e-12 * turn_off_ps, abs=0.3e-12)
    assert gain == pytest.approx(1 / np.sqrt(1 + (omega * tau) ** 2), abs=2e-4)
