"""Real-number model of the stage against the transistors"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import decks, measure, stimuli
from .conversions import extract, print_figures, take
from .mismatch import recorded_code
from .rawfile import read_raw

# Block benches the model takes its parameters from, in the order they run
BLOCKS = ["ota_loop", "caps", "sampling", "sampling_delay", "switches", "noise", "comparator", "phase_gen",
          "ota_step", "flash"]
SOURCE_RESISTANCE = 25.0
# The sampling bench loads each summing node with 0.25 pF for the OTA input, and the drawn MDAC adds
# about 40 fF of its own wiring (the coupling that make layout prints)
SAMPLING_LOAD = 0.29e-12
REFERENCE_RESISTANCE = 10.0
# Edges of the phase generator bench's clock: its rising edges cross half the supply 5.05 ns into
# each 100 ns period, and the bench times the edges of period 1
CLOCK_RISE = 5.05e-9
PERIOD = stimuli.PERIOD
# Input ramp of the sampling delay bench
RAMP = (154e-9, 160e-9)
STEP_PS = 20.0
# Model sine for the SNDR: an odd number of cycles in 1024 samples, near 12 MHz, with the noise
# estimate added
SNDR_SAMPLES = 1024
SNDR_CYCLES = 1233
SNDR_AMPLITUDE = 0.49
MODEL_FILES = ["benhold_phases.sv", "benhold_sampler.sv", "benhold_mdac.sv", "benhold_loop.sv",
               "benhold_flash.sv", "benhold_backend.sv", "benhold_stage.sv", "benhold_tb.sv"]
FIGURE = re.compile(r"^\s*(?:\w+\.)?([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


def expand(root, path):
    """Lines of a project file with its project includes written in place, nested ones too."""
    with open(os.path.join(root, path)) as handle:
        lines = handle.read().splitlines()
    expanded = []
    for line in lines:
        include = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            expanded += expand(root, include.group(1))
        else:
            expanded.append(line)
    return expanded


def block_deck(root, bench, code):
    """A block bench's deck on the sign-off header and netlist, at this process's trim code."""
    lines = expand(root, os.path.join("benches", f"{bench}.sp"))
    body = [f".param trim_code = {code}" if re.match(r"^\.param\s+trim_code\s*=", line, re.IGNORECASE)
            else line for line in lines[1:]]
    head = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    return "\n".join(head + body) + "\n"


def read_figures(text):
    """Every `name = number` line of an ngspice log; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def run_block(folder, root, bench, code):
    """Simulate one block bench in its own folder and return its figures."""
    place = os.path.join(folder, bench)
    os.makedirs(place, exist_ok=True)
    decks.simulate(place, bench, block_deck(root, bench, code))
    with open(os.path.join(place, f"{bench}.log")) as handle:
        figures = read_figures(handle.read())
    print(f"model: block bench {bench} done", flush=True)
    return figures


def need(figures, bench, name):
    if name not in figures[bench]:
        raise measure.MeasureError(f"block bench {bench} printed no {name}")
    return figures[bench][name]


def transfer_fit(path):
    """Cubic fit of the OTA's differential input against its differential output."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 8 or data.shape[1] < 4:
        raise measure.MeasureError(f"{path}: too few points of the static transfer")
    vout, vid = data[:, 1], data[:, 3]
    coefficients = np.polynomial.polynomial.polyfit(vout, vid, 3)
    misfit = np.max(np.abs(np.polynomial.polynomial.polyval(vout, coefficients) - vid))
    if misfit > 5e-6:
        raise measure.MeasureError(f"{path}: the cubic misses the static transfer by {misfit:.2e} V")
    return coefficients


def settling_tail(path, step=10e-9, window=(15e-9, 30e-9)):
    """Share of a step and time constant of the slow settling, fitted over a window after the step.

    The window covers the 24 to 27 ns between the dac edge and the read instant at every corner.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] < 2:
        raise measure.MeasureError(f"{path}: too few points of the step")
    time, vout = data[:, 0], data[:, 1]
    if time[-1] < step + window[1]:
        raise measure.MeasureError(f"{path}: the step ends before its settling window")
    start, final = np.interp(0.99 * step, time, vout), vout[-1]
    if abs(start - final) < 0.1:
        raise measure.MeasureError(f"{path}: the step is too small to fit")
    after = np.linspace(window[0], window[1], 16)
    share = (np.interp(step + after, time, vout) - final) / (start - final)

    # A step that rings through its final value inside the window has no exponential tail to fit.
    # The model then takes none, which is closer at the read instant than a fit through the ringing.
    if np.any(share <= 0):
        print("model: the step bench rings inside the settling window; no slow tail is fitted", flush=True)
        return 0.0, window[0]
    slope, intercept = np.polyfit(after, np.log(share), 1)
    if slope >= 0:
        raise measure.MeasureError(f"{path}: the settling tail does not decay")
    return float(np.exp(intercept)), float(-1.0 / slope)


def turn_off(figures, tau_input):
    """Time from the half-swing fall of p1e to the opening of the bottom-plate switch.

    The sampling delay bench gives the input network's whole delay from the p1e fall, which is the
    network's time constant less this time. It is negative where the switch opens before p1e crosses
    half the supply, as it does at slow.
    """
    fall = 1e-9 * need(figures, "sampling_delay", "p1e_fall_ns") + CLOCK_RISE + PERIOD
    if not RAMP[0] + 1e-9 <= fall <= RAMP[1] - 1e-9:
        raise measure.MeasureError(f"block bench sampling_delay: p1e falls at {1e9 * fall:.2f} ns, too near "
                                   "the ends of its ramp")
    delay = tau_input - 1e-12 * need(figures, "sampling_delay", "sampling_delay_ps")

    # The testbench moves the input for 200 ps after p1e falls
    if delay > 180e-12:
        raise measure.MeasureError(f"the bottom plates open {1e12 * delay:.0f} ps after p1e falls, later than "
                                   "the model's input moves")
    return delay


def parameters(figures, folder):
    """Model parameters from the block benches' figures."""
    def get(bench, name):
        return need(figures, bench, name)

    cs = 1e-15 * get("caps", "cs_ff")
    cf = 1e-15 * get("caps", "cf_ff")
    beta_amplify = get("ota_loop", "beta_half")
    crossover_amplify = 1e6 * get("ota_loop", "ugf_half_mhz")
    margin_amplify = get("ota_loop", "pm_half_deg")
    integrator = 2 * np.pi * crossover_amplify / np.sin(np.radians(margin_amplify))
    slew = 1e9 * get("ota_step", "slew_v_per_ns")
    ron_switch = 0.5 * (get("switches", "ron_boot_max_ohm") + get("switches", "ron_boot_min_ohm"))
    ron_reference = max(get("switches", "ron_vrefp_ohm"), get("switches", "ron_vrefn_ohm"))
    decide = 1e-9 * get("comparator", "t_decide_ns")
    late = 1e-9 * get("flash", "late_decide_ns")
    start = CLOCK_RISE + PERIOD
    # Injected charge as a shift of the sampled input
    injection_scale = -(cs + cf + SAMPLING_LOAD) / (cs + cf)
    transfer = transfer_fit(os.path.join(folder, "ota_loop", "transfer.txt"))
    tail_share, tail_tau = settling_tail(os.path.join(folder, "ota_step", "step.txt"))
    tau_input = (SOURCE_RESISTANCE + get("switches", "ron_bottom_ohm")) * (cs + cf) + ron_switch * cf
    values = {
        "PI": np.pi,
        "STEP_PS": STEP_PS,
        "VREF": stimuli.VREF,
        "TRACK_START_S": get("phase_gen", "p1_rise") - start,
        "SAMPLE_S": 1e-9 * get("sampling_delay", "p1e_fall_ns"),
        "TURN_OFF_S": turn_off(figures, tau_input),
        "AMPLIFY_START_S": get("phase_gen", "p2_rise") - start,
        "HOLD_DELAY_S": 1e-9 * get("phase_gen", "dt_ns"),
        "DECISION_DELAY_S": 1e-9 * get("phase_gen", "t_dec_ns"),
        "READ_S": get("phase_gen", "p2e_fall") - CLOCK_RISE,
        "AMPLIFY_END_S": get("phase_gen", "p2_fall") - CLOCK_RISE,
        "TAU_INPUT_S": tau_input,
        "INJECTION_OFFSET_V": injection_scale * 1e-3 * get("sampling", "injection_mean_mv"),
        "INJECTION_GAIN": injection_scale * get("sampling", "injection_slope"),
        "CS_OVER_CF": get("caps", "ratio"),
        "TAU_REFERENCE_S": (REFERENCE_RESISTANCE + ron_reference) * 0.5 * cs,
        "VREF_DAC": stimuli.VREF - 2 * REFERENCE_RESISTANCE * 1e-6 * get("flash", "ladder_ua"),
        "BETA_HOLD": get("ota_loop", "beta_unity"),
        "BETA_AMPLIFY": beta_amplify,
        "CROSSOVER_HOLD_HZ": 1e6 * get("ota_loop", "ugf_unity_mhz"),
        "CROSSOVER_AMPLIFY_HZ": crossover_amplify,
        "PHASE_MARGIN_HOLD_DEG": get("ota_loop", "pm_unity_deg"),
        "PHASE_MARGIN_AMPLIFY_DEG": margin_amplify,
        "OTA_INPUT_0_V": transfer[0],
        "OTA_INPUT_1": transfer[1],
        "OTA_INPUT_2": transfer[2],
        "OTA_INPUT_3": transfer[3],
        "LINEAR_RANGE_V": slew * beta_amplify / integrator,
        "TAIL_SHARE": tail_share,
        "TAIL_TAU_S": tail_tau,
        "THRESHOLD_HIGH_V": 1e-3 * get("flash", "threshold_hi_cm0_mv"),
        "THRESHOLD_LOW_V": 1e-3 * get("flash", "threshold_lo_cm0_mv"),
        "DECIDE_1MV_S": decide,
        "DECIDE_TAU_S": (late - decide) / np.log(1e-3 / 10e-6),
        "DECIDE_MIN_S": 0.0,
        "NOISE_INPUT_V": 1e-6 * get("noise", "noise_input_uv"),
    }
    return values


def write_package(path, values, corner):
    lines = [f"// Parameters of the stage model at the {corner} corner",
             "// Generated by benhold/model.py from the block benches; do not edit",
             "", "package benhold_parameters;"]
    lines += [f"  localparam real {name} = {value:.9e};" for name, value in values.items()]
    lines += ["endpackage", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def compile_model(folder, root):
    """Compile the model with this corner's parameters; a failing compile raises."""
    sources = [os.path.join(folder, "benhold_parameters.sv")]
    sources += [os.path.join(root, "model", name) for name in MODEL_FILES]
    program = os.path.join(folder, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", program] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


def run_model(program, folder, name, arguments):
    """Run the compiled model; returns (sampling instant, sampled input, held, residue, dhi, dlo, code) per
    conversion."""
    out = os.path.join(folder, f"{name}.txt")
    result = subprocess.run(["vvp", "-n", program, f"+out={out}"] + arguments, cwd=folder,
                            capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise RuntimeError(f"the model failed on {name}; see {name}.log")
    data = np.loadtxt(out, ndmin=2)
    if data.shape[1] != 8:
        raise measure.MeasureError(f"{out}: expected 8 columns")
    return {"sample_time": data[:, 1], "vin": data[:, 2], "vhold": data[:, 3], "vres": data[:, 4],
            "dhi": data[:, 5].astype(int), "dlo": data[:, 6].astype(int), "code": data[:, 7].astype(int)}


def residue_figures(records):
    """Residue error and the per-conversion errors with the removed offset taken out."""
    code = measure.decision_code(records["dhi"], records["dlo"])
    error, _, removed, errors = measure.residue_error(records["vin"], records["vres"], code, stimuli.VREF)
    return error, errors - removed, code


def largest_difference(first, second):
    """Largest per-conversion difference of two sides' errors; infinite where they decide differently."""
    if first["errors"].size != second["errors"].size:
        raise measure.MeasureError("the two sides converted records of different lengths")
    if np.any(first["code"] != second["code"]):
        return float("inf")
    return float(np.max(np.abs(first["errors"] - second["errors"])))


def compare(model, transistors):
    """Residue errors of the model and the transistors on one record, and how far apart they are.

    The per-conversion difference is taken on each side's errors after its own offset is removed.
    Where the two decide differently on any conversion, it is infinite.
    """
    model_error, model_errors, model_code = residue_figures(model)
    transistor_error, transistor_errors, transistor_code = residue_figures(transistors)
    difference = largest_difference({"errors": model_errors, "code": model_code},
                                    {"errors": transistor_errors, "code": transistor_code})
    for index, level in enumerate(transistors["vin"]):
        print(f"model: {level:+.3f} V, D {transistor_code[index]:+d} / {model_code[index]:+d}, residue error "
              f"{1e3 * transistor_errors[index]:+.3f} mV transistors, {1e3 * model_errors[index]:+.3f} mV model",
              flush=True)
    return {
        "residue_error_mv": 1e3 * model_error,
        "transistor_residue_error_mv": 1e3 * transistor_error,
        "agreement_mv": 1e3 * abs(model_error - transistor_error),
        "conversion_difference_mv": 1e3 * difference,
    }


def sndr_db(codes, cycles):
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal_bin = measure.aliased_bin(cycles, codes.size)
    noise = spectrum[1:].sum() - spectrum[signal_bin]
    if noise <= 0:
        raise measure.MeasureError("no noise or distortion in the record")
    return float(10 * np.log10(spectrum[signal_bin] / noise))


def transistor_record(folder, root, code, vdd):
    levels = stimuli.model_levels()
    print(f"model: converting {levels.size} levels on the transistors at trim code {code}", flush=True)
    deck = decks.stage_deck("Benhold model record", root, "model", decks.record_stop(levels),
                            [(code, "model.raw")])
    decks.simulate(folder, "record", deck)
    wave = read_raw(os.path.join(folder, "model.raw"))
    return take(extract(wave, vdd), stimuli.WARMUP, levels.size)


def main():
    folder = os.path.abspath(decks.run_folder("model"))
    root = os.getcwd()
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    vdd = float(os.environ["SIGNOFF_VDD"])
    code, _ = recorded_code(os.environ["SIGNOFF_PROCESS"], "", os.path.join(root, "trim", "codes.csv"))

    # Transistor record beside the block benches, two simulators at a time
    with ThreadPoolExecutor(max_workers=1) as pool:
        record = pool.submit(transistor_record, folder, root, code, vdd)
        blocks = {bench: run_block(folder, root, bench, code) for bench in BLOCKS}
        transistors = record.result()

    # Model parameters of this corner
    values = parameters(blocks, folder)
    write_package(os.path.join(folder, "benhold_parameters.sv"), values, corner)
    program = compile_model(folder, root)

    # Same record on the model
    levels = np.concatenate([np.full(stimuli.WARMUP, stimuli.model_levels()[0]), stimuli.model_levels()])
    np.savetxt(os.path.join(folder, "levels.txt"), levels, fmt="%.6f")
    model = run_model(program, folder, "model_record", ["+levels=levels.txt"])
    model = {key: value[stimuli.WARMUP:] for key, value in model.items()}
    if not np.allclose(model["vin"], transistors["vin"], atol=1e-4):
        raise measure.MeasureError("the model and the transistors converted different inputs")

    figures = compare(model, transistors)

    # Model SNDR, 10-bit output of a near-12 MHz sine
    frequency = SNDR_CYCLES / (SNDR_SAMPLES * PERIOD)
    sine = run_model(program, folder, "model_sine",
                     [f"+frequency={frequency:.9e}", f"+amplitude={SNDR_AMPLITUDE}",
                      f"+conversions={SNDR_SAMPLES}", "+noise"])
    np.savetxt(os.path.join(folder, "model_sine_codes.txt"), sine["code"], fmt="%d")

    print_figures({
        **figures,
        "sndr_db": sndr_db(sine["code"], SNDR_CYCLES),
        "cs_over_cf": values["CS_OVER_CF"],
        "beta_amplify": values["BETA_AMPLIFY"],
        "hold_delay_ns": 1e9 * values["HOLD_DELAY_S"],
        "noise_input_uv": 1e6 * values["NOISE_INPUT_V"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
