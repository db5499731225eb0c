# ==============================================================================
# measure.py   waveform measurements of the converter benches
# ==============================================================================

import math
import re
import sys

LSB_DIVISOR = 1024
BITS = 10


class MeasureError(Exception):
    pass


class OutsideStaircase(MeasureError):
    """Every decision of a staircase came out the same."""


def run_command(argv, module, commands):
    """Run the one command that argv names: 0 when it prints its figures,
    1 on a measurement error, 2 on a wrong call."""
    if len(argv) != 2 or argv[1] not in commands:
        print(f"usage: python3 -m {module} {'|'.join(commands)}", file=sys.stderr)
        return 2
    try:
        commands[argv[1]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per name."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform")
    time = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(names)}


def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the waveform")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    share = (when - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, threshold, rising=True):
    """Instants at which a waveform crosses a threshold in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < threshold <= after or not rising and before > threshold >= after:
            share = (threshold - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


# ------------------------------------------------------------------------------
# Converter outputs
# ------------------------------------------------------------------------------

def ideal_code(vin, vref):
    """Code of an ideal converter that truncates vin / LSB."""
    code = math.floor(vin * LSB_DIVISOR / vref)
    return min(max(code, 0), LSB_DIVISOR - 1)


def read_code(time, bits, when, threshold):
    """Output code from its bit waveforms, most significant first."""
    if len(bits) != BITS:
        raise MeasureError(f"{len(bits)} code bits, expected {BITS}")
    code = 0
    for values in bits:
        level = value_at(time, values, when)
        code = 2 * code + (1 if level > threshold else 0)
    return code


def strobed_codes(time, bits, valid, threshold):
    """(instant, code) at the middle of every valid strobe."""
    starts = crossings(time, valid, threshold, rising=True)
    ends = crossings(time, valid, threshold, rising=False)
    codes = []
    for start in starts:
        end = next((edge for edge in ends if edge > start), None)
        if end is None:
            break
        middle = 0.5 * (start + end)
        codes.append((middle, read_code(time, bits, middle, threshold)))
    return codes


def calibration_cycles(time, clock, reset_n, cal_done, threshold):
    """Rising clock edges from reset release up to the rise of cal_done."""
    releases = crossings(time, reset_n, threshold, rising=True)
    if not releases:
        raise MeasureError("reset is never released")
    finishes = [edge for edge in crossings(time, cal_done, threshold, rising=True) if edge > releases[-1]]
    if not finishes:
        raise MeasureError("cal_done never rises after reset release")
    edges = crossings(time, clock, threshold, rising=True)
    return sum(1 for edge in edges if releases[-1] < edge <= finishes[0])


def worst_code_error(codes, expected):
    """Largest absolute difference between measured and expected codes."""
    if not codes or len(codes) != len(expected):
        raise MeasureError(f"{len(codes)} codes against {len(expected)} expected")
    return max(abs(code - want) for code, want in zip(codes, expected))


def good_codes(struck, reference, tolerance=1):
    """Struck codes within tolerance of the unstruck code."""
    if not struck:
        raise MeasureError("no struck codes")
    return sum(1 for code in struck if abs(code - reference) <= tolerance)


def struck_nodes(deck_text):
    """Node of each strike source (istrikeN 0 NODE exp...), by strike number."""
    found = {}
    for number, node in re.findall(r"^istrike(\d+)\s+0\s+(\S+)\s+exp\(", deck_text, re.IGNORECASE | re.MULTILINE):
        found[int(number)] = node.lower()
    if not found or sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError("strike sources missing or not numbered 1 to N in the deck")
    return [found[number] for number in sorted(found)]


def worst_error_by_node(struck, reference, nodes):
    """Largest distance of a struck code from the unstruck one, for each node."""
    if not struck or len(struck) != len(nodes):
        raise MeasureError(f"{len(struck)} struck codes against {len(nodes)} strikes")
    worst = {}
    for code, node in zip(struck, nodes):
        worst[node] = max(worst.get(node, 0), abs(code - reference))
    return worst


# ------------------------------------------------------------------------------
# Comparator offset
# ------------------------------------------------------------------------------

def staircase_offset(levels, decisions):
    """Input level at which decisions turn from 1 to 0 along a rising staircase.

    The comparator reads 1 while the level on its reference side is below its
    offset, so the offset lies midway between the last 1 and the first 0.
    """
    if len(levels) != len(decisions) or len(levels) < 2:
        raise MeasureError("staircase and decisions differ in length")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise MeasureError("staircase does not rise")
    if any(decision not in (0, 1) for decision in decisions):
        raise MeasureError("decision is not 0 or 1")
    if len(set(decisions)) == 1:
        raise OutsideStaircase(f"offset lies outside the staircase {levels[0]:.4g} to {levels[-1]:.4g}")
    turns = [index for index in range(1, len(decisions)) if decisions[index - 1] == 1 and decisions[index] == 0]
    if len(turns) != 1 or any(decisions[index] == 0 for index in range(turns[0])) \
            or any(decisions[index] == 1 for index in range(turns[0], len(decisions))):
        raise MeasureError("decisions along the staircase are not monotonic")
    index = turns[0]
    return 0.5 * (levels[index - 1] + levels[index])


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def average_power_uw(time, currents, volts, start, stop):
    """Average power in uW drawn from supplies over [start, stop].

    currents are the ngspice branch currents of the sources, negative when a
    source delivers power, as ngspice reports them.
    """
    if stop <= start:
        raise MeasureError("empty averaging window")
    if len(currents) != len(volts):
        raise MeasureError("one voltage is needed for every current")
    total = 0.0
    for current, volt in zip(currents, volts):
        charge = integrate(time, current, start, stop)
        total += -volt * charge
    return 1e6 * total / (stop - start)


def integrate(time, values, start, stop):
    """Trapezoidal integral of a waveform over [start, stop]."""
    points = [(start, value_at(time, values, start))]
    points += [(when, value) for when, value in zip(time, values) if start < when < stop]
    points.append((stop, value_at(time, values, stop)))
    return sum(0.5 * (left[1] + right[1]) * (right[0] - left[0]) for left, right in zip(points, points[1:]))


def parse_figures(text):
    """name = number lines of a tool's output."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"garbled figure: {line}") from error
    return figures
