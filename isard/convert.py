# ==============================================================================
# convert.py   whole converter on eight DC inputs, and the model
# ==============================================================================

import os
import sys

from isard import benchdeck, measure, modelbench, posts, stress

PERIOD = benchdeck.PERIOD
CLOCK_START = benchdeck.CLOCK_START
CYCLES = 152
CORE = "xadc.xcore"
STRESS_LISTED = 8
WAVES = ["clk", "rst_n", "cal_done", "valid", "vin_source", *posts.CODE_BITS]


# ------------------------------------------------------------------------------
# Converter deck
# ------------------------------------------------------------------------------

def deck(env, root, probe):
    """Converter macro on the eight DC inputs, with the stress probe's figures in its log."""
    return "\n".join([
        benchdeck.preamble("convert bench: converter on the eight DC inputs", env, root,
                           fixture="converter_fixture.spice"),
        f".include {root}/benches/convert_inputs.spice",
        probe.save_line(),
        ".control",
        "set num_threads=1",
        f"tran 50n {CLOCK_START + CYCLES * PERIOD:.7e}",
        "wrdata convert.txt " + " ".join(f"v({name})" for name in WAVES),
        # stress is counted once the supplies have settled and the clock runs
        *probe.control_lines(CLOCK_START),
        ".endc",
        ".end",
        "",
    ])


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(env, root):
    folder = env["dir"]
    vdd, vref = float(env["vdd"]), float(env["vref"])
    probe = stress.Probe.from_cells(root, CORE)

    # the converter run is the longest, so it starts first and the block runs
    # of the model follow one another beside it
    converter = benchdeck.start(deck(env, root, probe), folder, "convert")
    try:
        params, _ = modelbench.parameters(env, root, beside=False)
        log = benchdeck.finish(converter)
    finally:
        benchdeck.stop(converter)

    codes, inputs = posts.convert(folder, vdd, vref)
    worst, predicted = modelbench.agreement(params, inputs, codes)
    for index, code in enumerate(predicted):
        print(f"model_code_{index} = {int(code)}")
    print(f"agreement_lsb = {worst}")

    figures = measure.parse_figures(log)
    for signal, name in ((True, "stress_margin_v"), (False, "logic_margin_v")):
        worst_first = stress.ranked(figures, vdd, probe, signal)
        print(f"{name} = {worst_first[0][0]:.4f}")
        for margin, device, what in worst_first[:STRESS_LISTED]:
            print(f"{name[:-2]}: {device} {what}, {margin:.3f} V")
    print(f"cosim_reversals = {len(benchdeck.REVERSAL.findall(log))}")
    print(f"cpu_s = {benchdeck.cpu_seconds():.1f}")


def main(argv):
    return measure.run_command(argv, "isard.convert", {
        "run": lambda: run(benchdeck.environment(), os.getcwd()),
    })


if __name__ == "__main__":
    sys.exit(main(sys.argv))
