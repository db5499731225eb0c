# ==============================================================================
# power.py   average converter power at 50 kS/s
# ==============================================================================

import os
import subprocess
import sys

from isard import benchdeck, measure

PERIOD = benchdeck.PERIOD
FRAME = 12 * PERIOD
CLOCK_START = benchdeck.CLOCK_START
# averaging starts a whole frame after cal_done and spans whole frames
SETTLE_FRAMES = 2
AVERAGE_FRAMES = 4
INPUTS = (0.2, 1.3, 0.5, 1.0, 0.75, 0.1)


def deck(env, root, stop):
    points = ["0 {}".format(INPUTS[0])]
    for index, level in enumerate(INPUTS[1:], 1):
        change = CLOCK_START + (60 + 12 * index) * PERIOD
        points.append(f"{change:.6e} {INPUTS[index - 1]} {change + 2e-9:.6e} {level}")
    return "\n".join([
        benchdeck.preamble("power bench: converter at 50 kS/s", env, root, fixture="converter_fixture.spice"),
        "vinput vin_source 0 pwl(" + " ".join(points) + ")",
        ".save i(vsupply) i(vref_source) i(vcm_source) v(cal_done) v(clk)",
        ".control",
        "set num_threads=1",
        f"tran 50n {stop:.6e}",
        "wrdata power.txt i(vsupply) i(vref_source) i(vcm_source) v(cal_done) v(clk)",
        ".endc",
        ".end",
        "",
    ])


def analog_power(path, vdd, vref, vcm):
    time, waves = measure.read_wrdata(path, ["supply", "reference", "common", "cal_done", "clk"])
    done = measure.crossings(time, waves["cal_done"], vdd / 2, rising=True)
    if not done:
        raise measure.MeasureError("calibration never finished")
    start = done[0] + SETTLE_FRAMES * FRAME
    stop = start + AVERAGE_FRAMES * FRAME
    return measure.average_power_uw(time, [waves["supply"], waves["reference"], waves["common"]],
                                    [vdd, vref, vcm], start, stop)


def logic_power():
    result = subprocess.run(["make", "-s", "logic-power"], capture_output=True, text=True)
    figures = measure.parse_figures(result.stdout)
    if result.returncode != 0 or "logic_uw" not in figures:
        raise measure.MeasureError("sequencer power run failed:\n" + result.stdout + result.stderr)
    return figures["logic_uw"]


def main():
    try:
        env = benchdeck.environment()
        vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
        stop = CLOCK_START + 64 * PERIOD + (SETTLE_FRAMES + AVERAGE_FRAMES + 1) * FRAME
        benchdeck.run(deck(env, os.getcwd(), stop), env["dir"], "power")
        analog = analog_power(os.path.join(env["dir"], "power.txt"), vdd, vref, vcm)
        logic = logic_power()
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"analog_uw = {analog:.4f}")
    print(f"logic_uw = {logic:.4f}")
    print(f"total_uw = {analog + logic:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
