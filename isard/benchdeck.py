# ==============================================================================
# benchdeck.py   deck writing, ngspice runs and CPU time of the benches
# ==============================================================================

import os
import re
import resource
import subprocess
import sys

from isard import measure

# clock of benches/converter_timing.spice, which every preamble includes
PERIOD = 1 / 600e3
CLOCK_START = 6e-6


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF", "SIGNOFF_VCM")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError("bench environment lacks " + ", ".join(missing))
    return {name[len("SIGNOFF_"):].lower(): os.environ[name] for name in names}


def preamble(title, env, root, fixture="converter_timing.spice"):
    """Title, models, cells, sequencer and the bench supplies."""
    return "\n".join([
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {root}/netlist/isard_sequencer.spice",
        sequencer_model(root),
        f".include {root}/netlist/isard_adc.spice",
        f".include {root}/benches/{fixture}",
        "",
    ])


def sequencer_model(root):
    return (f'.model isard_sequencer_vvp d_cosim simulation="ivlng" '
            f'sim_args=["{root}/build/rtl/isard_sequencer.vvp"] delay=100p')


def run(deck_text, folder, name):
    """Runs one deck in its folder and returns the log; any ngspice error fails."""
    return finish(start(deck_text, folder, name))


def start(deck_text, folder, name):
    """Starts one deck in its folder; finish() waits for it."""
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    # the bench's own time limit in the sign-off configuration bounds the run
    output = open(log, "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT, text=True)
    return name, log, output, process


def stop(started):
    """Ends a started deck that is still running, after a failure elsewhere."""
    _, _, output, process = started
    if process.poll() is None:
        process.kill()
        process.wait()
    output.close()


def finish(started):
    name, log, output, process = started
    returncode = process.wait()
    output.close()
    text = open(log).read()
    if returncode != 0 or FAILURE.search(text):
        raise measure.MeasureError(f"{name}: ngspice failed, see {log}")
    return text


# The Icarus shim of d_cosim reports "Error: time reversal" when ngspice rejects
# a time point that the logic has already passed; the logic then takes the
# input at the later time, so the message is counted, not treated as a failure.
FAILURE = re.compile(r"^\s*(error(?!: time reversal .* in Icarus Shim)|fatal)|timestep too small"
                     r"|simulation\(s\) aborted|not available or has zero length", re.IGNORECASE | re.MULTILINE)
REVERSAL = re.compile(r"^Error: time reversal .* in Icarus Shim", re.MULTILINE)


# ------------------------------------------------------------------------------
# CPU time
# ------------------------------------------------------------------------------

def cpu_seconds():
    """User and system time of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def timed(command):
    """Runs a command with its own output and exit status, then prints cpu_s."""
    if not command:
        print("usage: python3 -m isard.benchdeck COMMAND ...", file=sys.stderr)
        return 2
    try:
        returncode = subprocess.run(command).returncode
    except OSError as error:
        print(f"error: {command[0]}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {cpu_seconds():.1f}", flush=True)
    return returncode


if __name__ == "__main__":
    sys.exit(timed(sys.argv[1:]))
