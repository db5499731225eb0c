# ==============================================================================
# trim.py   comparator offset before and after the power-up trim
# ==============================================================================

import os
import sys

from isard import benchdeck, measure

PERIOD = benchdeck.PERIOD
CLOCK_START = benchdeck.CLOCK_START

# The sequencer's decision cycles, as falling clock edges counted from the
# first rising edge. After the reset release at edge 3.3 the calibration
# decides at 7.5, 9.5, ... 53.5, each after a sample cycle, 24 decisions in its
# 51 cycles; cal_done rises at edge 54, and each frame from edge 55 on decides
# in its cycles 2 to 11.
CALIBRATION_CYCLES = 51
CALIBRATION_DECISIONS = 24
FIRST_CALIBRATION_DECISION = 7.5
FIRST_FRAME_EDGE = 4 + CALIBRATION_CYCLES
FRAME_DECISIONS = [1.5 + cycle for cycle in range(10)]

# A staircase after the calibration starts two cycles into the first frame
# and moves a level every cycle. One inside the calibration, for a fixed trim
# code, starts at the first decision's cycle and holds each level for two
# cycles, so that each level meets one decision.
STAIRCASE_EDGE = FIRST_FRAME_EDGE + 2
STAIRCASE_START = CLOCK_START + STAIRCASE_EDGE * PERIOD
EARLY_EDGE = int(FIRST_CALIBRATION_DECISION)
EDGE_MARGIN = 3
TRIM_BITS = 8

# Breakpoints every 2 ns over the first 96 ns of each decision, which resolve
# the latch from near balance to well below the 0.4 mV staircase step.
MARK_STEP = 2e-9
MARK_COUNT = 48

# Search passes, each (start mV, step mV, decisions). A search takes its
# narrow plan first and the wide one only when the offset lies outside it.
# A fixed-code pass of at most 24 decisions runs inside the calibration.
TRIMMED = [(-2.2, 0.4, 12)]
TRIMMED_WIDE = [(-12.0, 1.0, 24), (-0.6, 0.05, 24)]
FIXED_128 = [(-30.0, 2.5, 24)]
FIXED_128_WIDE = [(-60.0, 2.5, 48)]
END_CODE = [(-150.0, 6.25, 48)]

TRIM_NODES = " ".join(f"v(t{bit})" for bit in range(TRIM_BITS - 1, -1, -1))
WAVES = ["clk", "comp_en", "comp", "reference", "vcm", "cal_done"] + [f"t{bit}" for bit in range(TRIM_BITS - 1, -1, -1)]

# trim code from the sequencer, or the fixed code through the bench
SEQUENCER = 1
FIXED = 1e13


def decision_edges(stop_edge):
    """Falling clock edges, in periods from the first rising edge, at which the sequencer decides."""
    edges = [FIRST_CALIBRATION_DECISION + 2 * index for index in range(CALIBRATION_DECISIONS)]
    frame = FIRST_FRAME_EDGE
    while frame < stop_edge:
        edges += [frame + edge for edge in FRAME_DECISIONS]
        frame += 12
    return [edge for edge in edges if edge < stop_edge]


def early(select, count):
    """A fixed-code pass that fits the calibration's decisions runs inside it."""
    return select == FIXED and count <= CALIBRATION_DECISIONS


def plan(select, count):
    """(first edge, cycles a level is held, stop edge) of one pass."""
    if early(select, count):
        return EARLY_EDGE, 2, EARLY_EDGE + 2 * count + 1
    return STAIRCASE_EDGE, 1, STAIRCASE_EDGE + (12 * count + 9) // 10 + EDGE_MARGIN


def stop_edge(select, count):
    return plan(select, count)[2]


def deck(env, root, start, step, select, code, count, path):
    """Comparator, trim array, sample driver and sequencer on a 2.7 pF top plate."""
    first, hold, last = plan(select, count)
    points = ["0 0", "{ramp} {vcm}"]
    for index in range((last - first) // hold + 1):
        # levels move 100 ns after a rising edge, clear of the logic's events
        when = CLOCK_START + (first + index * hold) * PERIOD + 100e-9
        level = "{vcm}" if index == 0 else f"{{vcm + 1m*(start + {index - 1}*step)}}"
        points.append(f"{when:.6e} {level}")
        points.append(f"{when + 2e-9:.6e} {{vcm + 1m*(start + {index}*step)}}")
    staircase = "\n+ ".join(" ".join(points[index:index + 4]) for index in range(0, len(points), 4))
    marks = ["0 0"]
    for edge in decision_edges(last):
        falling = CLOCK_START + edge * PERIOD
        marks += [f"{falling + index * MARK_STEP:.7e} 0" for index in range(MARK_COUNT + 1)]
    markers = "\n+ ".join(" ".join(marks[index:index + 7]) for index in range(0, len(marks), 7))
    trim_select = []
    for bit in range(TRIM_BITS - 1, -1, -1):
        trim_select += [
            f"rselect{bit} sequencer_trim{bit} t{bit} {{select}}",
            f"rfixed{bit}  fixed{bit} t{bit} {{1e13 / select}}",
            f"vfixed{bit}  fixed{bit} 0 pwl(0 0 {{ramp}} {{vdd * fixed{bit}}})",
        ]
    mim = "sky130_fd_pr__cap_mim_m3_1"
    return "\n".join([
        benchdeck.preamble("trim bench: comparator offset in the calibration's sampling sequence", env, root),
        f".param start={start:.6g} step={step:.6g} select={select:g}",
        ".param " + " ".join(f"fixed{bit}={(code >> bit) & 1}" for bit in range(TRIM_BITS - 1, -1, -1)),
        "",
        "* top plate, 2.7 pF like the capacitor array",
        *[f"xload{index} top vss {mim} w=18 l=18" for index in range(4)],
        "",
        "* vcm and the comparator's reference side, each decoupled on chip",
        *[f"xdecap{index} vcm vss {mim} w=25 l=25" for index in range(4)],
        "vreference reference_source 0 pwl(" + staircase + ")",
        "rreference reference_source inn 1k",
        *[f"xrefdecap{index} inn vss {mim} w=25 l=25" for index in range(4)],
        "",
        "* breakpoints over each decision",
        "vmark decision_mark 0 pwl(" + markers + ")",
        "rmark decision_mark 0 1meg",
        "",
        "* blocks",
        "xsample vdd vss sample top vcm sgate sample_driver",
        "xcomp vdd vss clk comp_en top inn comp lat_p lat_n comparator",
        "xtrim vdd vss lat_p lat_n " + " ".join(f"t{bit}" for bit in range(TRIM_BITS - 1, -1, -1)) + " trim_array",
        "* no bit switches here, so the sequencer's order delay input takes the clock itself",
        "xsequencer vdd vss clk rst_n comp clk sample track comp_en",
        "+ " + " ".join(f"b{bit}" for bit in range(9, -1, -1)),
        "+ " + " ".join(f"sequencer_trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1)),
        "+ " + " ".join(f"code{bit}" for bit in range(9, -1, -1)) + " valid cal_done isard_sequencer",
        "",
        "* trim code from the sequencer, or a fixed code through the bench",
        *trim_select,
        "",
        ".save v(clk) v(comp_en) v(comp) v(reference_source) v(vcm_source) v(cal_done) " + TRIM_NODES,
        ".control",
        "set num_threads=1",
        f"tran 200n {CLOCK_START + last * PERIOD:.6e}",
        f"wrdata {path} v(clk) v(comp_en) v(comp) v(reference_source) v(vcm_source) v(cal_done) " + TRIM_NODES,
        ".endc",
        ".end",
        "",
    ])


def decisions(time, waves, threshold, first_edge=STAIRCASE_EDGE, marked=None):
    """(level in mV, decision) of every enabled comparison from first_edge on.

    marked lists the falling edges (in periods) whose decisions carry the fine
    breakpoints; a decision at any other edge fails the measurement.
    """
    found = []
    for falling in measure.crossings(time, waves["clk"], threshold, rising=False):
        if falling < CLOCK_START + first_edge * PERIOD or falling + PERIOD / 2 > time[-1]:
            continue
        if measure.value_at(time, waves["comp_en"], falling + PERIOD / 4) < threshold:
            continue
        edge = (falling - CLOCK_START) / PERIOD
        if marked is not None and not any(abs(edge - known) * PERIOD < 5e-9 for known in marked):
            raise measure.MeasureError(f"decision at clock edge {edge:.2f}, which has no breakpoints")
        level = measure.value_at(time, waves["reference"], falling) - measure.value_at(time, waves["vcm"], falling)
        decided = measure.value_at(time, waves["comp"], falling + PERIOD / 2 - 10e-9)
        found.append((1e3 * level, 1 if decided > threshold else 0))
    return found


def search(env, root, label, passes, select, code=128):
    """Offset in mV by a coarse staircase, then a fine one around its result.

    Every pass is a fresh ngspice run, because the co-simulated logic cannot be
    reset. The runs differ only in sources and parameter values, with the same
    devices in the same order, so the seed draws the same mismatch sample in
    each run.
    """
    threshold = float(env["vdd"]) / 2
    centre = 0.0
    offset = None
    reversals = 0
    for number, (start, step, count) in enumerate(passes):
        inside = early(select, count)
        first, _, last = plan(select, count)
        name = f"{label}_{number}"
        path = os.path.join(env["dir"], f"{name}.txt")
        log = benchdeck.run(deck(env, root, centre + start, step, select, code, count, path), env["dir"], name)
        reversals += len(benchdeck.REVERSAL.findall(log))
        time, waves = measure.read_wrdata(path, WAVES)
        found = decisions(time, waves, threshold, first, decision_edges(last))[:count]
        if len(found) < count:
            raise measure.MeasureError(f"{label}: {len(found)} decisions, expected {count}")
        done = measure.crossings(time, waves["cal_done"], threshold, rising=True)
        last_decision = CLOCK_START + (FIRST_CALIBRATION_DECISION + 2 * (count - 1)) * PERIOD
        if inside and done and done[0] < last_decision:
            raise measure.MeasureError(f"{label}: calibration ended before the staircase")
        if not inside and (not done or done[0] > STAIRCASE_START):
            raise measure.MeasureError(f"{label}: calibration not done before the staircase")
        offset = measure.staircase_offset([level for level, _ in found], [decided for _, decided in found])
        centre = offset
        code = sum(1 << bit for bit in range(TRIM_BITS)
                   if measure.value_at(time, waves[f"t{bit}"], CLOCK_START + first * PERIOD) > threshold)
    return offset, reversals, code


def search_wide(env, root, label, plans, select, code=128):
    """search() over the first plan, then the next ones while the offset lies outside."""
    for number, passes in enumerate(plans):
        try:
            return search(env, root, f"{label}{'_wide' * number}", passes, select, code)
        except measure.OutsideStaircase:
            if number == len(plans) - 1:
                raise


def offsets(env, root):
    """Offset after the trim and at code 128, for one mismatch sample."""
    trimmed, reversals, code = search_wide(env, root, "trimmed", [TRIMMED, TRIMMED_WIDE], SEQUENCER)
    untrimmed, more, _ = search_wide(env, root, "code128", [FIXED_128, FIXED_128_WIDE], FIXED, 128)
    print(f"trim_code = {code}")
    print(f"offset_signed_mv = {trimmed:.4f}")
    print(f"offset_mv = {abs(trimmed):.4f}")
    print(f"offset_untrimmed_signed_mv = {untrimmed:.3f}")
    print(f"offset_untrimmed_mv = {abs(untrimmed):.3f}")
    print(f"cosim_reversals = {reversals + more}")
    print(f"cpu_s = {benchdeck.cpu_seconds():.1f}")


def span(env, root):
    """Trim range at both end codes and the mean step, at the corner."""
    centre, reversals, _ = search_wide(env, root, "code128", [FIXED_128, FIXED_128_WIDE], FIXED, 128)
    low_end, more, _ = search(env, root, "code0", END_CODE, FIXED, 0)
    reversals += more
    high_end, more, _ = search(env, root, "code255", END_CODE, FIXED, 255)
    print(f"span_low_mv = {low_end - centre:.3f}")
    print(f"span_high_mv = {high_end - centre:.3f}")
    print(f"span_mv = {min(abs(low_end - centre), abs(high_end - centre)):.3f}")
    print(f"step_mv = {abs(high_end - low_end) / 255:.4f}")
    print(f"cosim_reversals = {reversals + more}")
    print(f"cpu_s = {benchdeck.cpu_seconds():.1f}")


def main(argv):
    return measure.run_command(argv, "isard.trim", {
        "offset": lambda: offsets(benchdeck.environment(), os.getcwd()),
        "span": lambda: span(benchdeck.environment(), os.getcwd()),
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
