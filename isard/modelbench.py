# ==============================================================================
# modelbench.py   model parameters from block runs, and SNDR
# ==============================================================================

import json
import math
import os
import re
import sys

import numpy as np

from isard import benchdeck, measure, model, trim

PERIOD = benchdeck.PERIOD
CLOCK_START = benchdeck.CLOCK_START
BOTTOMS = [f"b{bit}" for bit in range(9, -1, -1)] + ["bd"]
TRIM_LINES = " ".join(f"t{bit}" for bit in range(7, -1, -1))

# array capacitances are read at a frequency where the top plate's bias
# resistor and the switches' resistance are both negligible
ARRAY_HZ = 100e3
TOP_BIAS_OHM = 1e9

# Tracking: frames of 12 cycles from the clock start, each sampling one ramp at
# the slope of a full-scale 25 kHz sine through a level, rising then falling.
TRACK_LEVELS = (0.25, 0.75, 1.25)
TRACK_SLOPE = 2 * math.pi * 25e3 * 0.75
SAMPLE_RISE, SAMPLE_FALL = 2.5, 3.5
TRACK_RISE, TRACK_FALL = 3.0, 4.0
RAMP_BEFORE, RAMP_AFTER = 1.2, 0.6
HELD_AT, HELD_END = 1.5, 10.0

# long records outside CI
RECORD_FILE = "model_parameters.json"


# ------------------------------------------------------------------------------
# Array capacitances and top-plate attenuation
# ------------------------------------------------------------------------------

def top_wire_farads(root):
    """The top-plate wire estimate of the converter netlist."""
    text = open(os.path.join(root, "netlist", "isard_adc.spice")).read()
    match = re.search(r"^cwire_top\s+top\s+vss\s+([0-9.]+)f\s*$", text, re.MULTILINE)
    if not match:
        raise measure.MeasureError("no cwire_top estimate in netlist/isard_adc.spice")
    return float(match.group(1)) * 1e-15


def array_deck(env, root):
    lines = [
        "* model bench: array capacitances and top-plate load",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vcommon vcm 0 {vcm}",
        "vclock clk 0 {vdd}",
        "venable comp_en 0 {vdd}",
        "vsample sample 0 0",
        "vtrim7 t7 0 {vdd}",
        *[f"vtrim{bit} t{bit} 0 0" for bit in range(6, -1, -1)],
        *[f"v{name} {name} 0 dc 0 ac 0" for name in BOTTOMS],
        "",
        "xdac top " + " ".join(BOTTOMS) + " vss cdac",
        "xsample vdd vss sample top vcm sgate sample_driver",
        "xcomp vdd vss clk comp_en top vcm comp lat_p lat_n comparator",
        f"xtrim vdd vss lat_p lat_n {TRIM_LINES} trim_array",
        f"cwire_top top vss {top_wire_farads(root):.4e}",
        f"rbias top vcm {TOP_BIAS_OHM:g}",
        "itop vcm top dc 0 ac 0",
        "",
        ".control",
        "set num_threads=1",
    ]
    for name in BOTTOMS:
        lines += [
            f"alter @v{name}[acmag]=1",
            f"ac lin 1 {ARRAY_HZ:g} {ARRAY_HZ:g}",
            f"let ratio_{name} = vm(top)",
            f"echo ratio_{name} = $&ratio_{name}",
            f"alter @v{name}[acmag]=0",
        ]
    lines += [
        "alter @itop[acmag]=1",
        f"ac lin 1 {ARRAY_HZ:g} {ARRAY_HZ:g}",
        "let top_volts = vm(top)",
        "echo top_volts = $&top_volts",
    ]
    return "\n".join(lines + [".endc", ".end", ""])


def array_capacitances(log):
    """Each bottom plate's capacitance and the top plate's parasitic, from the AC runs.

    One bottom plate driven by 1 V moves the top plate by C_k / C_total, and
    1 A into the top plate gives 1 / (omega C_total).
    """
    figures = measure.parse_figures(log)
    if "top_volts" not in figures or figures["top_volts"] <= 0:
        raise measure.MeasureError("array run gave no top-plate figure")
    total = 1 / (2 * math.pi * ARRAY_HZ * figures["top_volts"])
    bits = []
    for name in BOTTOMS:
        ratio = figures.get(f"ratio_{name}")
        if ratio is None or not 0 < ratio < 1:
            raise measure.MeasureError(f"array run: no ratio or a ratio out of range for {name}")
        bits.append(ratio * total)
    if sum(bits) >= total:
        raise measure.MeasureError("array capacitances exceed the top plate's total")
    return bits, total - sum(bits)


# ------------------------------------------------------------------------------
# Comparator noise, an estimate from .noise
# ------------------------------------------------------------------------------

def noise_deck(env, root):
    text = open(os.path.join(root, "benches", "comparator_noise.sp")).read()
    title, rest = text.split("\n", 1)
    return "\n".join([title, f".include {env['header']}", f".include {env['netlist']}", rest])


# ------------------------------------------------------------------------------
# Input tracking and top-plate leakage
# ------------------------------------------------------------------------------

def tracking_plan():
    """(frame, level, slope sign) of each measured frame."""
    plan = []
    for level in TRACK_LEVELS:
        plan += [(len(plan), level, 1), (len(plan) + 1, level, -1)]
    return plan


def sampling_instant(frame):
    return CLOCK_START + (12 * frame + SAMPLE_FALL) * PERIOD


def tracking_deck(env, root, path):
    """Converter core with bench logic: track, sample and a static DAC code."""
    points = []
    for frame, level, sign in tracking_plan():
        instant = sampling_instant(frame)
        begin, end = instant - RAMP_BEFORE * PERIOD, instant + RAMP_AFTER * PERIOD
        points.append((begin, level - sign * TRACK_SLOPE * RAMP_BEFORE * PERIOD))
        points.append((end, level + sign * TRACK_SLOPE * RAMP_AFTER * PERIOD))
    ramp = [f"0 {points[0][1]:.6f}"]
    for when, value in points:
        ramp.append(f"{when:.7e} {value:.6f}")
    stop = sampling_instant(len(tracking_plan()) - 1) + (HELD_END + 0.2) * PERIOD
    frame = 12 * PERIOD

    def pulse(name, rise, fall):
        start = CLOCK_START + rise * PERIOD
        width = (fall - rise) * PERIOD - 2e-9
        return (f"v{name} {name}_source 0 pulse(0 {{vdd}} {start:.7e} 2n 2n {width:.7e} {frame:.7e})\n"
                f"r{name} {name}_source {name} 100")

    waves = "v(vin_source) v(top) v(vcm) " + " ".join(f"v(xcore.bot{name[1:]})" for name in BOTTOMS)
    return "\n".join([
        benchdeck.preamble("model bench: input tracking and top-plate hold", env, root),
        "vinput vin_source 0 pwl(" + "\n+ ".join(ramp) + ")",
        "rinput vin_source vin 1k",
        pulse("sample", SAMPLE_RISE, SAMPLE_FALL),
        pulse("track", TRACK_RISE, TRACK_FALL),
        "* MSB trial held after each sample, comparator idle at trim code 128",
        "vmsb b9 0 pwl(0 0 {ramp} {vdd})",
        *[f"vbit{bit} b{bit} 0 0" for bit in range(8, -1, -1)],
        "venable comp_en 0 0",
        "vtrim7 t7 0 pwl(0 0 {ramp} {vdd})",
        *[f"vtrim{bit} t{bit} 0 0" for bit in range(6, -1, -1)],
        "",
        "xcore vdd vss vin vref vcm clk sample track comp_en",
        "+ b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 " + TRIM_LINES,
        "+ comp sgate vg top clk_late isard_adc_core",
        "",
        f".save {waves}",
        ".control",
        "set num_threads=1",
        f"tran 1n {stop:.7e} 0 50n",
        f"wrdata {path} {waves}",
        ".endc",
        ".end",
        "",
    ])


def held_input(waves, bits, alpha, when):
    """Input that the held charge stands for: weighted bottom plates less top over alpha."""
    bottom = sum(capacitance * measure.value_at(waves["time"], waves[name], when)
                 for name, capacitance in zip(BOTTOMS, bits)) / sum(bits)
    top = measure.value_at(waves["time"], waves["top"], when) - measure.value_at(waves["time"], waves["vcm"], when)
    return bottom - top / alpha


def tracking_figures(path, bits, alpha):
    """tau(vin) from rising and falling ramps through each level, and the hold drift.

    A ramp of slope s held through a network of time constant tau is sampled
    s tau late, so a rising and a falling ramp through one level differ by
    2 s tau while every static error cancels.
    """
    time, columns = measure.read_wrdata(path, ["vin_source", "top", "vcm"] + BOTTOMS)
    waves = dict(columns, time=time)
    errors, drifts = {}, []
    for frame, level, sign in tracking_plan():
        instant = sampling_instant(frame)
        held = held_input(waves, bits, alpha, instant + HELD_AT * PERIOD)
        errors[(level, sign)] = held - level
        later = held_input(waves, bits, alpha, instant + HELD_END * PERIOD)
        drifts.append((later - held) / ((HELD_END - HELD_AT) * PERIOD))
    taus = [(errors[(level, -1)] - errors[(level, 1)]) / (2 * TRACK_SLOPE) for level in TRACK_LEVELS]
    if any(tau <= 0 or tau > 1e-6 for tau in taus):
        raise measure.MeasureError(f"tracking time constants out of range: {taus}")
    coefficients = np.polynomial.polynomial.polyfit(TRACK_LEVELS, taus, len(TRACK_LEVELS) - 1)
    return [float(value) for value in coefficients], taus, float(np.mean(drifts)), float(max(drifts, key=abs))


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------

def noise_terms(params, points=1024):
    """Input-referred rms of each term, in uV."""
    alpha = model.attenuation(params)
    lsb = params.vref / model.CODES
    cycles, _ = model.coherent_tone(points, 1 / params.frame_s, 25e3)
    vin, slope = model.sine_record(params, points, cycles)

    # tracking: what is left of the lag once the tone's own phase shift is fitted out
    lag = model.sampled(params, vin, slope) - vin
    phase = 2 * np.pi * cycles * np.arange(points) / points
    basis = np.column_stack([np.ones(points), np.sin(phase), np.cos(phase)])
    residue = lag - basis @ np.linalg.lstsq(basis, lag, rcond=None)[0]

    # mismatch: the drawn array's INL at each code that the tone visits
    inl = end_point_inl(model.transitions(params, mismatch_seed=1))
    codes = model.convert(params, vin, noise=False, mismatch_seed=1)
    mismatch = lsb * float(np.sqrt(np.mean(inl[np.clip(codes, 1, model.CODES - 1) - 1] ** 2)))
    return {
        "quantization_uv": 1e6 * lsb / math.sqrt(12),
        "ktc_uv": 1e6 * model.ktc_input_v(params),
        "comparator_uv": 1e6 * params.comparator_noise_v / alpha,
        "tracking_uv": 1e6 * float(np.sqrt(np.mean(residue ** 2))),
        "mismatch_uv": 1e6 * mismatch,
    }, model.harmonic_dbc(vin + lag, cycles, 2), model.harmonic_dbc(vin + lag, cycles, 3)


def end_point_inl(levels):
    """INL in LSB of each transition level, end-point fit.

    Unlike model.dnl_inl this takes equal neighbours, which are missing codes,
    so that an array with a short bit still gives its noise terms and SNDR.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise measure.MeasureError("transition levels missing or not numbers")
    if np.any(np.diff(levels) < 0) or levels[-1] <= levels[0]:
        raise measure.MeasureError("transition levels fall")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    return (levels - levels[0]) / lsb - np.arange(len(levels))


def agreement(params, inputs, codes):
    """Largest code difference between the model, noise and mismatch off, and the transistors."""
    predicted = model.convert(params, inputs, noise=False)
    return int(max(abs(int(mine) - int(theirs)) for mine, theirs in zip(predicted, codes))), predicted


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def parameters(env, root, beside=True):
    """Model parameters from the array, noise, tracking and trim runs at the corner.

    With beside set, the tracking run, the longest of them, starts first and
    runs beside the others; a caller that already has a run going takes them
    one at a time, so that no more than two simulations run at once.
    """
    folder = env["dir"]
    vref, vcm = float(env["vref"]), float(env["vcm"])
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    tracking_path = os.path.join(folder, "tracking.txt")
    tracking_text = tracking_deck(env, root, tracking_path)

    tracking = benchdeck.start(tracking_text, folder, "tracking") if beside else None
    try:
        bits, parasitic = array_capacitances(benchdeck.run(array_deck(env, root), folder, "array"))
        noise = measure.parse_figures(benchdeck.run(noise_deck(env, root), folder, "noise"))
        if "noise_mv" not in noise:
            raise measure.MeasureError("noise run gave no noise_mv")
        offset_mv, reversals, trim_code = trim.search_wide(env, root, "trimmed", [trim.TRIMMED, trim.TRIMMED_WIDE],
                                                           trim.SEQUENCER)
        if beside:
            benchdeck.finish(tracking)
            tracking = None
        else:
            benchdeck.run(tracking_text, folder, "tracking")
    finally:
        if tracking is not None:
            benchdeck.stop(tracking)

    alpha = sum(bits) / (sum(bits) + parasitic)
    tau, taus, leakage, leakage_worst = tracking_figures(tracking_path, bits, alpha)
    params = model.Parameters(bit_farads=bits, parasitic_farads=parasitic, temp_c=temp, vref=vref, vcm=vcm,
                              comparator_noise_v=1e-3 * noise["noise_mv"], offset_v=1e-3 * offset_mv,
                              leakage_v_per_s=leakage, tracking_tau=tau)
    params.check()

    lsb = vref / model.CODES
    figures = {
        "alpha": (alpha, 4),
        "array_pf": (1e12 * sum(bits), 4),
        "parasitic_pf": (1e12 * parasitic, 4),
        "comparator_noise_mv": (noise["noise_mv"], 4),
        "tau_ns": (1e9 * taus[1], 4),
        "tau_low_ns": (1e9 * taus[0], 4),
        "tau_high_ns": (1e9 * taus[-1], 4),
        "trim_code": (trim_code, 0),
        "trim_residual_mv": (offset_mv, 4),
        "offset_lsb": (1e-3 * offset_mv / alpha / lsb, 4),
        "leakage_lsb": (leakage * params.decision_s[-1] / lsb, 4),
        "leakage_worst_lsb": (leakage_worst * params.decision_s[-1] / lsb, 4),
        "cosim_reversals": (reversals, 0),
    }
    return params, figures


def print_figures(figures):
    for name, (value, digits) in figures.items():
        print(f"{name} = {value:.{digits}f}")


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def run(env, root):
    params, figures = parameters(env, root)
    terms, hd2, hd3 = noise_terms(params)
    sndr, _, _ = model.simulate_sndr(params)

    with open(os.path.join(env["dir"], RECORD_FILE), "w") as handle:
        json.dump(params.__dict__, handle, indent=1)
    print_figures(figures)
    for name, value in terms.items():
        print(f"{name} = {value:.2f}")
    print(f"tracking_hd2_dbc = {hd2:.1f}")
    print(f"tracking_hd3_dbc = {hd3:.1f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"cpu_s = {benchdeck.cpu_seconds():.1f}")


def main(argv):
    return measure.run_command(argv, "isard.modelbench", {
        "run": lambda: run(benchdeck.environment(), os.getcwd()),
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
