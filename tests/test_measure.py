"""Measurement tests"""

import numpy as np
import pytest

from benhold import measure, stimuli
from benhold.measure import MeasureError

VREF = 0.5


def ideal_code(vin):
    return np.where(vin > 0.125, 1, np.where(vin > -0.125, 0, -1))


def test_residue_error_known_answer():
    vin = np.array([-0.3, -0.1, 0.0, 0.1, 0.3])
    code = ideal_code(vin)
    deviation = np.array([0.0004, -0.0002, 0.0001, -0.0004, 0.0])
    vres = 2 * vin - code * VREF + 0.005 + deviation
    error, offset, removed, _ = measure.residue_error(vin, vres, code, VREF)
    assert error == pytest.approx(0.0004, abs=1e-9)
    assert offset == pytest.approx(0.005, abs=1e-9)
    assert removed == pytest.approx(0.005, abs=1e-9)


def test_residue_error_catches_gain_of_one_and_swapped_sign():
    vin = np.array([-0.3, -0.1, 0.1, 0.3])
    code = ideal_code(vin)
    unity = vin - code * VREF
    assert measure.residue_error(vin, unity, code, VREF)[0] > 0.05
    flipped = 2 * vin + code * VREF
    assert measure.residue_error(vin, flipped, code, VREF)[0] > 0.2


def test_offset_is_clipped_to_20_mv():
    vin = np.array([-0.2, 0.0, 0.2])
    code = ideal_code(vin)
    vres = 2 * vin - code * VREF + 0.030
    error, offset, removed, _ = measure.residue_error(vin, vres, code, VREF)
    assert offset == pytest.approx(0.030)
    assert removed == pytest.approx(0.020)
    assert error == pytest.approx(0.010)
    vres = 2 * vin - code * VREF - 0.030
    assert measure.residue_error(vin, vres, code, VREF)[2] == pytest.approx(-0.020)


def test_decision_code_thermometer():
    assert list(measure.decision_code([1, 0, 0], [1, 1, 0])) == [1, 0, -1]
    with pytest.raises(MeasureError):
        measure.decision_code([1], [0])


def comparator(vin, threshold):
    return (vin > threshold).astype(int)


@pytest.mark.parametrize("reverse", [False, True])
def test_decision_error_known_thresholds_both_orders(reverse):
    vin = stimuli.ramp_levels()
    if reverse:
        vin = vin[::-1]
    dhi = comparator(vin, 0.128)
    dlo = comparator(vin, -0.131)
    assert measure.comparator_error(vin, dhi, 0.125) == pytest.approx(0.010)
    assert measure.comparator_error(vin, dlo, -0.125) == pytest.approx(0.010)
    assert measure.decision_error(vin, dhi, dlo) == pytest.approx(0.010)
    # the worse comparator on the other side
    dhi = comparator(vin, 0.141)
    assert measure.decision_error(vin, dhi, dlo) == pytest.approx(0.020)


def test_decision_error_swapped_edge_and_non_monotonic():
    vin = stimuli.ramp_levels()
    inverted = (vin < 0.125).astype(int)
    assert measure.comparator_error(vin, inverted, 0.125) >= 0.3
    dhi = comparator(vin, 0.125)
    dhi[np.argmin(np.abs(vin - 0.075))] = 1
    assert measure.comparator_error(vin, dhi, 0.125) == pytest.approx(0.050)


def test_decision_error_needs_a_transition():
    vin = stimuli.ramp_levels()
    with pytest.raises(MeasureError):
        measure.comparator_error(vin[vin > 0.2], np.ones(np.sum(vin > 0.2)), 0.125)
    stuck = np.zeros(vin.size)
    assert measure.comparator_error(vin, stuck, 0.125) == pytest.approx(0.49 - 0.125)


@pytest.mark.parametrize("where", [0, -1])
def test_hold_error_finds_the_worst_in_both_orders(where):
    vin = np.linspace(-0.4, 0.4, 9)
    vhold = vin.copy() + 0.001
    vhold[where] += 0.012
    assert measure.hold_error(vin, vhold) == pytest.approx(0.013)


def test_garbled_inputs_fail():
    with pytest.raises(MeasureError):
        measure.residue_error([0.1, np.nan], [0.2, 0.2], [0, 0], VREF)
    with pytest.raises(MeasureError):
        measure.residue_error([0.1, 0.2], [0.2], [0, 0], VREF)
    with pytest.raises(MeasureError):
        measure.residue_error([], [], [], VREF)
    with pytest.raises(MeasureError):
        measure.residue_error([0.1], [0.2], [2], VREF)
    with pytest.raises(MeasureError):
        measure.hold_error([0.1, 0.2], [0.1])
    with pytest.raises(MeasureError):
        measure.sfdr_db([1.0, 2.0])


def test_sfdr_known_harmonic():
    count, cycles = 64, 77
    phase = 2 * np.pi * cycles * np.arange(count) / count
    signal = 0.49 * np.sin(phase) + 0.49 * 10 ** (-70 / 20) * np.sin(3 * phase + 0.3)
    signal_bin = measure.aliased_bin(cycles, count)
    assert signal_bin == 13
    assert measure.sfdr_db(signal, signal_bin) == pytest.approx(70.0, abs=0.01)
    assert measure.sfdr_db(signal) == pytest.approx(70.0, abs=0.01)


def test_fit_delay_recovers_a_known_delay():
    times = stimuli.sampling_time(np.arange(64))
    delay = 37e-12
    vin = stimuli.sine_source(times - delay)
    code = ideal_code(vin)
    vres = 2 * vin - code * VREF + 0.003
    tau, errors = measure.fit_delay(times, vres, code, VREF, stimuli.sine_source)
    assert tau == pytest.approx(delay, abs=0.5e-12)
    assert np.ptp(errors) < 1e-5


@pytest.mark.parametrize("worst", [0, -1])
def test_residue_error_finds_the_worst_in_both_orders(worst):
    vin = np.linspace(-0.45, 0.45, 7)
    code = ideal_code(vin)
    deviation = np.full(vin.size, 0.0001)
    deviation[worst] = 0.0009
    deviation[len(vin) // 2] = -0.0001
    vres = 2 * vin - code * VREF + deviation
    error, offset, _, _ = measure.residue_error(vin, vres, code, VREF)
    assert offset == pytest.approx(0.0004)
    assert error == pytest.approx(0.0005)


@pytest.mark.parametrize("levels", [(-70, -75), (-75, -70)])
def test_sfdr_picks_the_largest_spur_in_both_orders(levels):
    count, cycles = 64, 77
    phase = 2 * np.pi * cycles * np.arange(count) / count
    third, fifth = (10 ** (level / 20) for level in levels)
    signal = np.sin(phase) + third * np.sin(3 * phase) + fifth * np.sin(5 * phase)
    assert measure.sfdr_db(signal, 13) == pytest.approx(70.0, abs=0.01)


def if_record(gain, delay, offset=0.002):
    times = stimuli.sampling_time(np.arange(stimuli.IF_SAMPLES))
    vin = gain * stimuli.if_source(times - delay)
    code = ideal_code(vin)
    return times, 2 * vin - code * VREF + offset, code


@pytest.mark.parametrize("gain, delay", [(0.996, 180e-12), (0.5, -180e-12), (1.0, 0.0)])
def test_fit_gain_delay_recovers_a_known_gain_and_delay(gain, delay):
    times, vres, code = if_record(gain, delay)
    fitted_gain, tau, offset, errors = measure.fit_gain_delay(times, vres, code, VREF, stimuli.if_source)
    assert fitted_gain == pytest.approx(gain, abs=1e-5)
    assert tau == pytest.approx(delay, abs=0.2e-12)
    assert offset == pytest.approx(0.002, abs=1e-6)
    assert np.max(np.abs(errors)) < 2e-6


def test_fit_gain_delay_leaves_a_reference_error_in_the_residual():
    times, vres, code = if_record(0.998, 150e-12, offset=0.0)
    vres = vres - code * 0.001
    _, tau, _, errors = measure.fit_gain_delay(times, vres, code, VREF, stimuli.if_source)
    assert tau == pytest.approx(150e-12, abs=20e-12)
    assert 0.0003 < np.max(np.abs(errors)) < 0.0012


def test_fit_gain_delay_fails_on_bad_records():
    times, vres, code = if_record(1.0, 100e-12)
    with pytest.raises(MeasureError):
        measure.fit_gain_delay(times, vres[:-1], code, VREF, stimuli.if_source)
    garbled = vres.copy()
    garbled[3] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_gain_delay(times, garbled, code, VREF, stimuli.if_source)
    with pytest.raises(MeasureError):
        measure.fit_gain_delay(times, vres, code, VREF, lambda t: np.zeros_like(t))
    with pytest.raises(MeasureError):
        measure.fit_gain_delay(times, vres, code + 2, VREF, stimuli.if_source)
