"""Figures of the full-stage benches"""

import os
import sys

import numpy as np

from . import measure, stimuli, trim
from .conversions import extract, print_figures, take
from .rawfile import read_raw


def load(bench):
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    return read_raw(os.path.join(folder, f"{bench}.raw")), vdd


# Bench sources whose delivered power counts, with their voltages; None is the supply
SOURCES = {"i(vdd)": None, "i(vrefp_src)": 1.05, "i(vrefn_src)": 0.55, "i(vcm_src)": 0.8,
           "i(vcmx_src)": 0.35}


def power_mw(wave, vdd, start=200e-9):
    """Average power from the supply (bench bias current included) and the references."""
    time = np.asarray(wave["time"], dtype=float)
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("record too short for a power average")
    total = 0.0
    for name, volts in SOURCES.items():
        if name not in wave:
            raise measure.MeasureError(f"{name} is missing from the waveform")
        samples, instants = np.asarray(wave[name], dtype=float)[window], time[window]
        charge = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(instants))
        current = charge / (instants[-1] - instants[0])
        total += abs(current) * (vdd if volts is None else volts)
    return 1e3 * total


def common_mode_figures(records):
    """Worst distance of the output common mode from VCM at the strobe and at the residue instant."""
    return {
        "cm_strobe_mv": 1e3 * measure.common_mode_error(records["cm_hold"], stimuli.VCM),
        "cm_residue_mv": 1e3 * measure.common_mode_error(records["cm_res"], stimuli.VCM),
    }


def static_figures(records):
    code = measure.decision_code(records["dhi"], records["dlo"])
    error, offset, _, _ = measure.residue_error(records["vin"], records["vres"], code, stimuli.VREF)
    return {
        "residue_error_mv": 1e3 * error,
        "offset_mv": 1e3 * offset,
        "hold_error_mv": 1e3 * measure.hold_error(records["vin"], records["vhold"]),
        "decision_error_mv": 1e3 * measure.decision_error(records["vin"], records["dhi"], records["dlo"]),
    }


def ramp(wave, vdd):
    records = take(extract(wave, vdd), stimuli.WARMUP, stimuli.ramp_levels().size)
    return {**static_figures(records), **common_mode_figures(records), "power_mw": power_mw(wave, vdd)}


def startup(wave, vdd):
    start = stimuli.sampling_time(stimuli.STARTUP_SETTLE) - 0.2 * stimuli.PERIOD
    records = take(extract(wave, vdd, start=start), 0, stimuli.trim_levels().size)
    figures = static_figures(records)

    # Report the four decisions in place of a decision error, which on this short record would
    # only be the spacing of its levels around each threshold
    del figures["decision_error_mv"]
    figures["decisions_right"] = int(trim.judge(records)["decisions_right"])
    return figures


def sine(wave, vdd):
    records = extract(wave, vdd, source=stimuli.sine_source)
    records = take(records, stimuli.WARMUP, stimuli.SINE_SAMPLES)
    code = measure.decision_code(records["dhi"], records["dlo"])
    tau, _ = measure.fit_delay(records["sample_time"], records["vres"], code, stimuli.VREF,
                               stimuli.sine_source)
    vin = stimuli.sine_source(records["sample_time"] - tau)
    residue, _, _, _ = measure.residue_error(vin, records["vres"], code, stimuli.VREF)
    signal_bin = measure.aliased_bin(stimuli.SINE_CYCLES, stimuli.SINE_SAMPLES)
    return {
        "sfdr_hold_db": measure.sfdr_db(records["vhold"], signal_bin),
        "hold_error_mv": 1e3 * measure.hold_error(vin, records["vhold"]),
        "residue_error_mv": 1e3 * residue,
        "fitted_delay_ps": 1e12 * tau,
        **common_mode_figures(records),
        "power_mw": power_mw(wave, vdd),
    }


BENCHES = {"ramp": ramp, "sine": sine, "startup": startup}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m benhold.post {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = argv[1]
    wave, vdd = load(bench)
    print_figures(BENCHES[bench](wave, vdd))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
