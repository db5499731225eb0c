# ==============================================================================
# trim.py   comparator offset before and after the power-up trim
# ==============================================================================

import os
import sys

from isard import benchdeck, measure

PERIOD = benchdeck.PERIOD
CLOCK_START = benchdeck.CLOCK_START
# The staircase starts two cycles after the 51-cycle calibration that follows
# the reset release at edge 3.3. A longer calibration fails the search.
CALIBRATION_CYCLES = 51
STAIRCASE_EDGE = 4 + CALIBRATION_CYCLES + 2
STAIRCASE_START = CLOCK_START + STAIRCASE_EDGE * PERIOD
EDGE_MARGIN = 14
TRIM_BITS = 8

# Search passes, each (start mV, step mV, decisions). A search takes its
# narrow plan first and the wide one only when the offset lies outside it.
TRIMMED = [(-2.4, 0.2, 24)]
TRIMMED_WIDE = [(-12.0, 1.0, 24), (-0.6, 0.05, 24)]
FIXED_128 = [(-30.0, 2.5, 24)]
FIXED_128_WIDE = [(-60.0, 2.5, 48)]
END_CODE = [(-150.0, 6.25, 48)]
PASSES = TRIMMED + TRIMMED_WIDE + FIXED_128 + FIXED_128_WIDE + END_CODE

TRIM_NODES = " ".join(f"v(t{bit})" for bit in range(TRIM_BITS - 1, -1, -1))
WAVES = ["clk", "comp_en", "comp", "reference", "vcm", "cal_done"] + [f"t{bit}" for bit in range(TRIM_BITS - 1, -1, -1)]

# trim code from the sequencer, or the fixed code through the bench
SEQUENCER = 1
FIXED = 1e13


def deck(env, root, start, step, select, code, stop, path):
    """Comparator, trim array, sample driver and sequencer on a 2.7 pF top plate."""
    edges = STAIRCASE_EDGE + int(1.2 * max(count for _, _, count in PASSES)) + EDGE_MARGIN
    points = ["0 0", "{ramp} {vcm}"]
    for edge in range(STAIRCASE_EDGE, edges):
        # levels move 100 ns after a rising edge, clear of the logic's events
        when = CLOCK_START + edge * PERIOD + 100e-9
        index = edge - STAIRCASE_EDGE
        level = "{vcm}" if index == 0 else f"{{vcm + 1m*(start + {index - 1}*step)}}"
        points.append(f"{when:.6e} {level}")
        points.append(f"{when + 2e-9:.6e} {{vcm + 1m*(start + {index}*step)}}")
    staircase = "\n+ ".join(" ".join(points[index:index + 4]) for index in range(0, len(points), 4))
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
        "* blocks",
        "xsample vdd vss sample top vcm sgate sample_driver",
        "xcomp vdd vss clk comp_en top inn comp lat_p lat_n comparator",
        "xtrim vdd vss lat_p lat_n " + " ".join(f"t{bit}" for bit in range(TRIM_BITS - 1, -1, -1)) + " trim_array",
        "xsequencer vdd vss clk rst_n comp sample track comp_en",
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
        f"tran 50n {stop:.6e}",
        f"wrdata {path} v(clk) v(comp_en) v(comp) v(reference_source) v(vcm_source) v(cal_done) " + TRIM_NODES,
        ".endc",
        ".end",
        "",
    ])


def decisions(time, waves, threshold):
    """(level in mV, decision) of every enabled comparison on the staircase."""
    found = []
    for falling in measure.crossings(time, waves["clk"], threshold, rising=False):
        if falling < STAIRCASE_START or falling + PERIOD / 2 > time[-1]:
            continue
        if measure.value_at(time, waves["comp_en"], falling + PERIOD / 4) < threshold:
            continue
        level = measure.value_at(time, waves["reference"], falling) - measure.value_at(time, waves["vcm"], falling)
        decided = measure.value_at(time, waves["comp"], falling + PERIOD / 2 - 10e-9)
        found.append((1e3 * level, 1 if decided > threshold else 0))
    return found


def search(env, root, label, passes, select, code=128):
    """Offset in mV by a coarse staircase, then a fine one around its result.

    Every pass is a fresh ngspice run, because the co-simulated logic cannot be
    reset. The netlist differs only in parameter values, so the seed draws the
    same mismatch sample in each run.
    """
    threshold = float(env["vdd"]) / 2
    centre = 0.0
    offset = None
    reversals = 0
    for number, (start, step, count) in enumerate(passes):
        stop = CLOCK_START + (STAIRCASE_EDGE + int(1.2 * count) + 6) * PERIOD
        name = f"{label}_{number}"
        path = os.path.join(env["dir"], f"{name}.txt")
        log = benchdeck.run(deck(env, root, centre + start, step, select, code, stop, path), env["dir"], name)
        reversals += len(benchdeck.REVERSAL.findall(log))
        time, waves = measure.read_wrdata(path, WAVES)
        done = measure.crossings(time, waves["cal_done"], threshold, rising=True)
        if not done or done[0] > STAIRCASE_START:
            raise measure.MeasureError(f"{label}: calibration not done before the staircase")
        found = decisions(time, waves, threshold)[:count]
        if len(found) < count:
            raise measure.MeasureError(f"{label}: {len(found)} decisions, expected {count}")
        offset = measure.staircase_offset([level for level, _ in found], [decided for _, decided in found])
        centre = offset
        code = sum(1 << bit for bit in range(TRIM_BITS)
                   if measure.value_at(time, waves[f"t{bit}"], STAIRCASE_START) > threshold)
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


def main(argv):
    return measure.run_command(argv, "isard.trim", {
        "offset": lambda: offsets(benchdeck.environment(), os.getcwd()),
        "span": lambda: span(benchdeck.environment(), os.getcwd()),
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
