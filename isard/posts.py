# ==============================================================================
# posts.py   figures of the whole-converter benches from their waveforms
# ==============================================================================

import os
import sys

from isard import measure

CODE_BITS = [f"code{bit}" for bit in range(9, -1, -1)]

# sampling instant of a frame, in clock periods before the middle of the
# valid strobe that carries its code
SAMPLE_BEFORE_VALID = 11.0
# the input must hold still from track start to the sampling instant
FLAT_FROM, FLAT_TO = 12.2, 10.8
FLAT_LSB = 0.05


def environment():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"bench environment incomplete: {error}") from error
    return folder, vdd, vref


def clock_period(time, clock, threshold):
    edges = measure.crossings(time, clock, threshold, rising=True)
    if len(edges) < 3:
        raise measure.MeasureError("fewer than three clock edges")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def sampled_inputs(time, vin, strobes, period, vref):
    """Ideal input of each strobed code, checked to be still while sampled."""
    lsb = vref / measure.LSB_DIVISOR
    inputs = []
    for when, _ in strobes:
        sampled = measure.value_at(time, vin, when - SAMPLE_BEFORE_VALID * period)
        for back in (FLAT_FROM, FLAT_TO):
            level = measure.value_at(time, vin, when - back * period)
            if abs(level - sampled) > FLAT_LSB * lsb:
                raise measure.MeasureError(f"input moves while the frame before {when:.4g} s samples it")
        inputs.append(sampled)
    return inputs


def read_converter(path, vdd, vref, extra=()):
    names = ["clk", "rst_n", "cal_done", "valid", "vin_source", *CODE_BITS, *extra]
    time, waves = measure.read_wrdata(path, names)
    threshold = vdd / 2
    period = clock_period(time, waves["clk"], threshold)
    strobes = measure.strobed_codes(time, [waves[name] for name in CODE_BITS], waves["valid"], threshold)
    cycles = measure.calibration_cycles(time, waves["clk"], waves["rst_n"], waves["cal_done"], threshold)
    return time, waves, period, strobes, cycles


def converted(path, vdd, vref, count=8):
    """Codes of the first count frames, their held inputs and ideal codes, and the calibration cycles."""
    time, waves, period, strobes, cycles = read_converter(path, vdd, vref)
    if len(strobes) < count:
        raise measure.MeasureError(f"{len(strobes)} codes, expected {count}")
    strobes = strobes[:count]
    inputs = sampled_inputs(time, waves["vin_source"], strobes, period, vref)
    expected = [measure.ideal_code(vin, vref) for vin in inputs]
    return [code for _, code in strobes], inputs, expected, cycles


def convert(folder, vdd, vref, count=8):
    codes, _, expected, cycles = converted(os.path.join(folder, "convert.txt"), vdd, vref, count)
    for index, (code, want) in enumerate(zip(codes, expected)):
        print(f"code_{index} = {code}")
        print(f"expected_{index} = {want}")
    print(f"cal_cycles = {cycles}")
    print(f"error_lsb = {measure.worst_code_error(codes, expected)}")


def strike(folder, vdd, vref):
    try:
        deck = open(os.path.join(folder, "run.sp")).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the strike deck: {error}") from error
    nodes = measure.struck_nodes(deck)
    time, waves, period, strobes, cycles = read_converter(os.path.join(folder, "strike.txt"), vdd, vref)
    if len(strobes) < len(nodes) + 1:
        raise measure.MeasureError(f"{len(strobes)} codes, expected {len(nodes) + 1}")
    codes = [code for _, code in strobes[:len(nodes) + 1]]
    reference, struck = codes[0], codes[1:]
    for index, code in enumerate(struck):
        print(f"struck_code_{index} = {code}")
    print(f"reference_code = {reference}")
    print(f"good_codes = {measure.good_codes(struck, reference)}")
    for node, error in measure.worst_error_by_node(struck, reference, nodes).items():
        print(f"worst_error_{node}_lsb = {error}")


def main(argv):
    return measure.run_command(argv, "isard.posts", {
        "convert": lambda: convert(*environment()),
        "strike": lambda: strike(*environment()),
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
