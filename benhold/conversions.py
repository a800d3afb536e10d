"""Per-conversion samples from a full-stage transient"""

import numpy as np

from .measure import MeasureError


def crossings(time, values, level, rising):
    """Interpolated times at which `values` crosses `level` in one direction."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise MeasureError("waveform too short or mismatched")
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def logic_level(time, values, instants, vdd, name):
    """Logic value of a digital node at each instant; a level between 20 % and 80 % of vdd fails."""
    sampled = np.interp(instants, time, values)
    if np.any((sampled > 0.2 * vdd) & (sampled < 0.8 * vdd)):
        raise MeasureError(f"{name} is not at a logic level at a sampling instant")
    return (sampled > 0.5 * vdd).astype(int)


def _node(wave, name):
    for key in (name, f"v({name})"):
        if key in wave:
            return np.asarray(wave[key], dtype=float)
    raise MeasureError(f"node {name} is missing from the waveform")


READ_LEVEL = 0.9


def extract(wave, vdd, source=None, start=0.0):
    """Sample every complete conversion of a transient.

    wave holds time, src_p, src_n, outp, outn, dhi, dlo, p2e and the inner
    xdut.ph1e and xdut.strobe. A conversion is sampled when ph1e falls, compared
    when the strobe rises and read when P2E falls, as it crosses 90 % of the
    supply. The output common mode is taken at the strobe (cm_hold) and when P2E
    falls (cm_res). source(t), if given, replaces the saved source difference (for
    an analytic stimulus). Conversions sampled before `start` are left out.
    """
    time = _node(wave, "time")
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time axis is missing or not monotonic")
    level = 0.5 * vdd
    sample = crossings(time, _node(wave, "xdut.ph1e"), level, rising=False)
    sample = sample[sample >= start]
    strobe = crossings(time, _node(wave, "xdut.strobe"), level, rising=True)
    # Read as P2E starts to fall, before the next stage's bottom-plate switches inject their
    # charge, which steps the output common mode by about 13 mV during the edge
    read = crossings(time, _node(wave, "p2e"), READ_LEVEL * vdd, rising=False)

    records = []
    for index, instant in enumerate(sample):
        following = sample[index + 1] if index + 1 < sample.size else np.inf
        strobes = strobe[(strobe > instant) & (strobe < following)]
        reads = read[(read > instant) & (read < following)]
        if reads.size == 0 and following == np.inf:
            break
        if strobes.size != 1 or reads.size != 1 or strobes[0] > reads[0]:
            raise MeasureError(f"conversion {index}: expected one strobe then one P2E fall")
        records.append((instant, strobes[0], reads[0]))
    if not records:
        raise MeasureError("no complete conversion in the waveform")
    sample, strobe, read = (np.array(column) for column in zip(*records))

    outp, outn = _node(wave, "outp"), _node(wave, "outn")
    output = outp - outn
    common = 0.5 * (outp + outn)
    if source is None:
        vin = np.interp(sample, time, _node(wave, "src_p") - _node(wave, "src_n"))
    else:
        vin = source(sample)
    return {
        "sample_time": sample,
        "vin": vin,
        "vhold": np.interp(strobe, time, output),
        "vres": np.interp(read, time, output),
        "cm_hold": np.interp(strobe, time, common),
        "cm_res": np.interp(read, time, common),
        "dhi": logic_level(time, _node(wave, "dhi"), read, vdd, "DHI"),
        "dlo": logic_level(time, _node(wave, "dlo"), read, vdd, "DLO"),
    }


def take(records, first, count):
    """Conversions from `first` on, which must number exactly `count`."""
    chosen = {key: value[first:] for key, value in records.items()}
    if chosen["vin"].size != count:
        raise MeasureError(f"{chosen['vin'].size} conversions, {count} expected")
    return chosen


def print_figures(figures):
    """Print figures as `name = number` lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
