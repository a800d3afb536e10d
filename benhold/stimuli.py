"""Stimulus definitions shared by the bench generator and the post-processing"""

import numpy as np

PERIOD = 100e-9
CLOCK_DELAY = 5e-9
VCM = 0.8
VREF = 0.5
# Conversions before a record is read. The trim search starts from the DC operating point, where the
# CMFB sense node has no DC path, so the output common mode starts near a rail and the CMFB needs about
# three conversions to bring it back. Its codes were searched on that record, which stays as it is.
TRIM_WARMUP = 3
# The other records start with the common-mode loop settled (benches/settled_start.inc), and one
# conversion clears the rest of the operating point: the floating plates of the MDAC and the flash.
WARMUP = 1
STARTUP_SETTLE = 10
# Level of the mismatch record's warm-up conversion
MISMATCH_LEAD = 0.49

# Sine: 77 cycles in 64 conversions, coherent
SINE_CYCLES = 77
SINE_SAMPLES = 64
SINE_FREQUENCY = SINE_CYCLES / (SINE_SAMPLES * PERIOD)
SINE_AMPLITUDE = 0.49
SINE_DELAY = 0.0

# IF sine that the model and the transistors both convert: 447 cycles in 64 conversions, near
# 69.84 MHz, whose samples step slowly through one alias period
IF_CYCLES = 447
IF_SAMPLES = 64
IF_FREQUENCY = IF_CYCLES / (IF_SAMPLES * PERIOD)
IF_AMPLITUDE = 0.49


def ramp_levels():
    """Rising staircase of 40 levels: 10 mV steps over 65 to 185 mV each side, 14 more levels spread over the rest."""
    fine = np.round(np.arange(0.065, 0.18501, 0.010), 6)
    coarse = [0.0, 0.02, 0.04, 0.22, 0.28, 0.35, 0.42, 0.49]
    levels = sorted(set(np.concatenate([fine, -fine, coarse, [-0.04, -0.22, -0.28, -0.35, -0.42, -0.49]])))
    return np.array(levels)


def trim_levels():
    """Short record of the trim search and the mismatch samples: each point in both signs.

    Full scale reverses sign from the first conversion to the second, and the decision
    points sit 60 mV outside and inside each threshold.
    """
    points = [0.49, 0.185, 0.065]
    return np.array([sign * point for point in points for sign in (1, -1)])


def mismatch_levels():
    """Record of the mismatch samples: full scale, then the decision points in both signs.

    Its warm-up conversion converts +0.49 V, so full scale reverses sign into the first conversion read.
    """
    return np.array([-0.49, 0.185, -0.185, 0.065, -0.065])


def model_levels():
    """Record that the model and the transistors both convert: the residue's whole range in both signs.

    The levels near the thresholds keep 10 mV from them, so that both decide alike.
    """
    points = [0.49, 0.30, 0.135, 0.115, 0.065]
    return np.array([0.0] + [sign * point for point in points for sign in (1, -1)])


def sampling_time(index):
    """Nominal falling edge of CLK for conversion `index` (p1e falls about 1.5 ns earlier)."""
    return CLOCK_DELAY + 0.5 * PERIOD + index * PERIOD


def record_stop(conversions):
    """End of a record: past the residue instant of its last conversion at every corner."""
    return sampling_time(conversions - 1) + 0.5 * PERIOD + 6e-9


def sine_source(times, frequency=SINE_FREQUENCY, amplitude=SINE_AMPLITUDE):
    """Differential sine at the source, before the source impedance."""
    times = np.asarray(times, dtype=float)
    phase = 2.0 * np.pi * frequency * (times - SINE_DELAY)
    return np.where(times >= SINE_DELAY, amplitude * np.sin(phase), 0.0)


def if_source(times):
    """Differential IF sine at the source."""
    return sine_source(times, IF_FREQUENCY, IF_AMPLITUDE)


def staircase_pwl(levels, warmup=WARMUP, edge=1e-9, lead=None):
    """PWL points (time, differential level) holding each level over one sampling phase.

    The warm-up conversions hold `lead`, or the first level. Levels change 20 ns into the amplify
    phase, well after the sampling instant.
    """
    sequence = [levels[0] if lead is None else lead] * warmup + list(levels)
    points = [(0.0, sequence[0])]
    for index in range(1, len(sequence)):
        change = sampling_time(index - 1) + 20e-9
        points.append((change, sequence[index - 1]))
        points.append((change + edge, sequence[index]))
    return points, len(sequence)
