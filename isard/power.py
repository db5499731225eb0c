# ==============================================================================
# power.py   average converter power at 50 kS/s
# ==============================================================================

import os
import subprocess
import sys

from isard import benchdeck, measure

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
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


# ------------------------------------------------------------------------------
# Sequencer
# ------------------------------------------------------------------------------

# The flow, the gate-level run and the power step of the routed sequencer run
# beside ngspice. They stay in the bench's process group, so that the time
# limit of the sign-off run stops them too.
def start_logic(folder):
    os.makedirs(folder, exist_ok=True)
    output = open(os.path.join(folder, "sequencer_power.log"), "w")
    process = subprocess.Popen([sys.executable, os.path.join(ROOT, "scripts", "sequencer_power.py"), folder],
                               cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    return folder, output, process


def finish_logic(started):
    folder, output, process = started
    returncode = process.wait()
    output.close()
    log = os.path.join(folder, "sequencer_power.log")
    text = open(log).read()
    figures = measure.parse_figures(text)
    names = ("logic_internal_uw", "logic_switching_uw", "logic_leakage_uw", "logic_uw")
    if returncode != 0 or any(name not in figures for name in names):
        raise measure.MeasureError(f"sequencer power run failed, see {log}: {text.strip()}")
    return {name: figures[name] for name in names}


def main():
    try:
        env = benchdeck.environment()
        vdd, vref, vcm = float(env["vdd"]), float(env["vref"]), float(env["vcm"])
        stop = CLOCK_START + 64 * PERIOD + (SETTLE_FRAMES + AVERAGE_FRAMES + 1) * FRAME
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # both runs are waited for, so that no flow outlives a failed deck
    errors = []
    logic_run = start_logic(os.path.join(os.path.abspath(env["dir"]), "sequencer"))
    try:
        benchdeck.run(deck(env, os.getcwd(), stop), env["dir"], "power")
        analog = analog_power(os.path.join(env["dir"], "power.txt"), vdd, vref, vcm)
    except measure.MeasureError as error:
        errors.append(error)
    try:
        logic = finish_logic(logic_run)
    except measure.MeasureError as error:
        errors.append(error)
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"analog_uw = {analog:.4f}")
    for name, value in logic.items():
        print(f"{name} = {value:.4f}")
    print(f"total_uw = {analog + logic['logic_uw']:.4f}")
    print(f"cpu_s = {benchdeck.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
