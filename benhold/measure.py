"""Stage figures from per-conversion samples

All voltages are differential, in volts. D is the stage decision in {-1, 0, +1}.
"""

import numpy as np


class MeasureError(ValueError):
    pass


def _vector(name, values, length=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds non-finite values")
    if length is not None and array.size != length:
        raise MeasureError(f"{name}: {array.size} values, {length} expected")
    return array


def _decisions(name, values, length, allowed):
    array = _vector(name, values, length)
    if not np.all(np.isin(array, allowed)):
        raise MeasureError(f"{name}: values outside {allowed}")
    return array.astype(int)


def decision_code(dhi, dlo):
    """Thermometer code to D: (1,1) +1, (0,1) 0, (0,0) -1; (1,0) is illegal."""
    dhi = _decisions("dhi", dhi, None, (0, 1))
    dlo = _decisions("dlo", dlo, dhi.size, (0, 1))
    if np.any((dhi == 1) & (dlo == 0)):
        raise MeasureError("illegal thermometer code DHI=1, DLO=0")
    return dhi + dlo - 1


def residue_errors(vin, vres, code, vref):
    """Per-conversion error e_k = Vres_k - (2 Vin_k - D_k Vref)."""
    vin = _vector("vin", vin)
    vres = _vector("vres", vres, vin.size)
    code = _decisions("code", code, vin.size, (-1, 0, 1))
    if not vref > 0:
        raise MeasureError("vref must be positive")
    return vres - (2.0 * vin - code * vref)


def residue_error(vin, vres, code, vref, max_offset=0.020):
    """Residue error after removing the static offset, clipped to max_offset.

    Returns (error, raw offset, removed offset, per-conversion errors).
    """
    errors = residue_errors(vin, vres, code, vref)
    offset = 0.5 * (errors.max() + errors.min())
    removed = float(np.clip(offset, -max_offset, max_offset))
    return float(np.max(np.abs(errors - removed))), float(offset), removed, errors


def comparator_error(vin, decided_high, threshold):
    """Input-referred decision error of one comparator.

    With monotonic decisions it is the farther end of the transition interval from
    the threshold; otherwise the farthest wrongly decided level.
    """
    vin = _vector("vin", vin)
    high = _decisions("decisions", decided_high, vin.size, (0, 1))
    order = np.argsort(vin, kind="stable")
    levels, high = vin[order], high[order]

    wrong = ((levels > threshold) & (high == 0)) | ((levels < threshold) & (high == 1))
    first_high = np.argmax(high == 1) if np.any(high == 1) else high.size
    monotonic = np.all(high[first_high:] == 1) and np.all(high[:first_high] == 0)

    if not monotonic:
        return float(np.max(np.abs(levels[wrong] - threshold)))
    if not (np.any(levels < threshold) and np.any(levels > threshold)):
        raise MeasureError("levels do not bracket the threshold")
    if np.all(high == high[0]):
        # no transition inside the levels: the error is at least the farthest wrong level
        return float(np.max(np.abs(levels[wrong] - threshold)))
    below, above = levels[high == 0].max(), levels[high == 1].min()
    return float(max(abs(below - threshold), abs(above - threshold)))


def decision_error(vin, dhi, dlo, threshold=0.125):
    """Worse of the two comparators, upper at +threshold and lower at -threshold."""
    vin = _vector("vin", vin)
    upper = comparator_error(vin, dhi, threshold)
    lower = comparator_error(vin, dlo, -threshold)
    return max(upper, lower)


def hold_error(vin, vhold):
    """Largest |Vhold - Vin| at the strobe."""
    vin = _vector("vin", vin)
    vhold = _vector("vhold", vhold, vin.size)
    return float(np.max(np.abs(vhold - vin)))


def hold_settling_error(vin, vhold):
    """Largest distance of Vhold - Vin from its median over the record.

    A settled hold differs from its input only by the OTA's offset, which is the same at every
    level; what is left after the median is taken out is the part still settling.
    """
    vin = _vector("vin", vin)
    vhold = _vector("vhold", vhold, vin.size)
    error = vhold - vin
    return float(np.max(np.abs(error - np.median(error))))


def common_mode_error(common, vcm):
    """Largest |CM - VCM| over the conversions."""
    common = _vector("common", common)
    return float(np.max(np.abs(common - vcm)))


def sfdr_db(samples, signal_bin=None):
    """SFDR of a coherent record: fundamental against the largest other bin, DC excluded."""
    samples = _vector("samples", samples)
    count = samples.size
    if count < 8:
        raise MeasureError("too few samples for a spectrum")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    spectrum[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(spectrum))
    if not 0 < signal_bin < spectrum.size:
        raise MeasureError(f"signal bin {signal_bin} outside the spectrum")
    signal = spectrum[signal_bin]
    others = np.delete(spectrum, [0, signal_bin])
    spur = others.max()
    if signal <= 0:
        raise MeasureError("no signal in the record")
    if spur <= 0:
        return float("inf")
    return float(10.0 * np.log10(signal / spur))


def aliased_bin(cycles, samples):
    """Bin of a coherent tone of `cycles` periods in `samples` samples, after aliasing."""
    folded = cycles % samples
    return int(min(folded, samples - folded))


def _best_delay(spread, span, grid, refine):
    """Delay within +-span that minimises spread: a coarse grid, then a golden-section search."""
    candidates = np.linspace(-span, span, grid)
    values = [spread(tau) for tau in candidates]
    best = int(np.argmin(values))
    low = candidates[max(best - 1, 0)]
    high = candidates[min(best + 1, grid - 1)]
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(refine):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if spread(left) < spread(right):
            high = right
        else:
            low = left
    return 0.5 * (low + high)


def fit_delay(times, vres, code, vref, source, span=2e-9, grid=81, refine=40):
    """One delay tau, fitted over all samples, that minimises the spread of the residue error.

    source(t) gives the differential source voltage. The input of conversion k is
    source(times[k] - tau). Returns (tau, per-conversion errors at tau).
    """
    times = _vector("times", times)
    vres = _vector("vres", vres, times.size)

    def spread(tau):
        errors = residue_errors(source(times - tau), vres, code, vref)
        return float(np.std(errors))

    tau = _best_delay(spread, span, grid, refine)
    return float(tau), residue_errors(source(times - tau), vres, code, vref)


def fit_gain_delay(times, vres, code, vref, source, span=2e-9, grid=81, refine=40):
    """Input gain g, delay tau and offset that fit the residue best in the least-squares sense.

    The residue of conversion k is taken as 2 g source(times[k] - tau) - D_k vref plus the offset.
    Returns (g, tau, offset, per-conversion errors left after the fit).
    """
    times = _vector("times", times)
    vres = _vector("vres", vres, times.size)
    code = _decisions("code", code, times.size, (-1, 0, 1))
    if not vref > 0:
        raise MeasureError("vref must be positive")
    if times.size < 4:
        raise MeasureError("too few conversions to fit a gain, a delay and an offset")
    target = vres + code * vref

    def solve(tau):
        doubled = 2.0 * _vector("source", source(times - tau), times.size)
        matrix = np.column_stack([doubled, np.ones(times.size)])
        (gain, offset), _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
        if rank < 2:
            raise MeasureError("the source gives no signal at the sampling instants")
        return gain, offset, target - gain * doubled - offset

    def spread(tau):
        return float(np.sum(solve(tau)[2] ** 2))

    tau = _best_delay(spread, span, grid, refine)
    gain, offset, errors = solve(tau)
    return float(gain), float(tau), float(offset), errors
