# ==============================================================================
# posts.py   figures of the converter benches from their outputs
# ==============================================================================

import os
import re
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
    """Prints the transistor figures of convert.txt; returns its codes and held inputs."""
    codes, inputs, expected, cycles = converted(os.path.join(folder, "convert.txt"), vdd, vref, count)
    for index, (code, want) in enumerate(zip(codes, expected)):
        print(f"code_{index} = {code}")
        print(f"expected_{index} = {want}")
    print(f"cal_cycles = {cycles}")
    print(f"error_lsb = {measure.worst_code_error(codes, expected)}")
    return codes, inputs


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


# ------------------------------------------------------------------------------
# CPU time of a deck bench
# ------------------------------------------------------------------------------

# ngspice 45 reports only elapsed time (rusage gives "Total elapsed time" and
# "Total analysis time", both wall clock), so the deck's last control line runs
# "shell env PYTHONPATH=$ROOT python3 -m isard.posts cputime", which reads the
# simulator's own CPU time from /proc and writes one line into its log.
CPU_LINE = "ngspice cpu time"
CPU_PATTERN = re.compile(r"^ngspice cpu time (\S+) s$", re.MULTILINE)
PARENT_LEVELS = 4


def process_times(pid):
    """(command name, parent pid, CPU seconds of it and its waited children) from /proc."""
    try:
        text = open(f"/proc/{pid}/stat").read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read process {pid}: {error}") from error
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    ticks = sum(int(field) for field in fields[11:15])
    return name, int(fields[1]), ticks / os.sysconf("SC_CLK_TCK")


def simulator_cpu(pid=None, name="ngspice"):
    """CPU seconds of the nearest ancestor process called name."""
    pid = os.getppid() if pid is None else pid
    for _ in range(PARENT_LEVELS):
        found, parent, seconds = process_times(pid)
        if found == name:
            return seconds
        pid = parent
    raise measure.MeasureError(f"no {name} process above this one")


def deck_cpu(folder):
    """cpu_s from the line that the deck's last control line left in run.log."""
    try:
        log = open(os.path.join(folder, "run.log")).read()
    except OSError as error:
        raise measure.MeasureError(f"cannot read the deck's log: {error}") from error
    found = CPU_PATTERN.findall(log)
    if len(found) != 1:
        raise measure.MeasureError(f"{len(found)} '{CPU_LINE}' lines in run.log, expected 1")
    try:
        seconds = float(found[0])
    except ValueError as error:
        raise measure.MeasureError(f"garbled CPU time: {found[0]}") from error
    if not seconds > 0:
        raise measure.MeasureError(f"CPU time {seconds} s is not a run's")
    print(f"cpu_s = {seconds:.1f}")


def cputime():
    print(f"{CPU_LINE} {simulator_cpu():.2f} s")


def strike_post():
    folder, vdd, vref = environment()
    strike(folder, vdd, vref)
    deck_cpu(folder)


def main(argv):
    return measure.run_command(argv, "isard.posts", {
        "strike": strike_post,
        "track": lambda: deck_cpu(environment()[0]),
        "cputime": cputime,
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
