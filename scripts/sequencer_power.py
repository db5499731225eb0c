#!/usr/bin/env python3
# ==============================================================================
# sequencer_power.py   routed sequencer power with parasitics
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = LIBRARY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [LIBRARY / "verilog" / "primitives.v", LIBRARY / "verilog" / "sky130_fd_sc_hd.v"]

DESIGN = "isard_sequencer"
RTL = ROOT / "rtl" / "isard_sequencer.sv"
SDC = ROOT / "flow" / "constraint.sdc"
BENCH = ROOT / "tests" / "logic" / "tb_isard_sequencer_power.sv"
SCOPE = "tb_isard_sequencer_power/dut"
RESULTS = Path("results") / "sky130hd" / DESIGN / "base"

# The bench names its VCD relative to the folder it runs in
VCD = Path("build") / "rtl" / "isard_sequencer_power.vcd"
CLOSING = re.compile(r"^power run: .*$", re.MULTILINE)


class PowerError(Exception):
    pass


def run(step, command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run([str(part) for part in command], cwd=cwd,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        lines = Path(log).read_text().strip().splitlines()
        last = f" ({lines[-1].strip()})" if lines else ""
        raise PowerError(f"{step} failed{last}, see {log}")


# ------------------------------------------------------------------------------
# Routed design
# ------------------------------------------------------------------------------

def route(work):
    flow = work / "flow"
    run("flow", ["bash", ROOT / "flow" / "run_flow.sh", flow], work / "flow.out", ROOT)
    results = flow / RESULTS
    for name in ("6_final.v", "6_final.odb", "6_final.spef"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise PowerError(f"no {name} in {results}")
    return results


# ------------------------------------------------------------------------------
# Activity
# ------------------------------------------------------------------------------

def simulate(folder, sources, options):
    vcd = folder / VCD
    vcd.parent.mkdir(parents=True, exist_ok=True)
    vcd.unlink(missing_ok=True)
    program = folder / "power.vvp"
    run(f"{folder.name} compile",
        ["iverilog", "-g2012", *options, "-s", "tb_isard_sequencer_power", "-I", BENCH.parent,
         "-o", program, BENCH, *sources], folder / "compile.log", folder)
    run(f"{folder.name} simulation", ["vvp", "-n", program], folder / "simulation.log", folder)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError(f"no activity written to {vcd}")
    closing = CLOSING.search((folder / "simulation.log").read_text())
    if not closing:
        raise PowerError(f"bench stopped early, see {folder / 'simulation.log'}")
    return vcd, closing.group(0)


def activity(work, results):
    # The RTL run is the reference for the gate-level one, so that a race in
    # the unit-delay clock tree cannot pass as a valid activity.
    _, expected = simulate(work / "rtl", [RTL], [])
    vcd, routed = simulate(work / "routed", [results / "6_final.v", *CELL_MODELS],
                           ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    if routed != expected:
        raise PowerError(f"routed netlist ends with '{routed}', RTL with '{expected}'")
    return vcd


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# Fill and tap cells of the database have no Liberty view and are left out of
# the power sum. Driver pins whose net reaches no other pin or port carry no
# parasitics, so they are counted and allowed for in the annotation check.
POWER_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
read_vcd -scope {scope} {vcd}

# openroad returns NULL as the net of an unconnected pin
set dangling 0
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] ne "output"}} continue
  set net [get_nets -quiet -of_objects $pin]
  if {{$net eq "" || $net eq "NULL"
       || [llength [get_pins -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2}} {{
    incr dangling
  }}
}}
puts "dangling drivers $dangling"

report_parasitic_annotation
report_activity_annotation
report_power -digits 6
"""


def analyse(work, results, vcd):
    script = work / "power.tcl"
    script.write_text(POWER_SCRIPT.format(liberty=LIBERTY, results=results, sdc=SDC, scope=SCOPE, vcd=vcd))
    log = work / "power.log"
    run("power analysis", ["openroad", "-no_init", "-no_splash", "-exit", script], log, work)
    try:
        return read_report(log.read_text())
    except PowerError as error:
        raise PowerError(f"{error}, see {log}") from error


def count(pattern, text, what=None):
    match = re.search(pattern, text, re.MULTILINE)
    if match:
        return int(match.group(1))
    if what is None:
        return 0
    raise PowerError(f"no {what} in the power report")


def read_report(text):
    """Internal, switching, leakage and total power in W from the report."""
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise PowerError("errors in the power run")

    dangling = count(r"^dangling drivers (\d+)$", text, "dangling driver count")
    unannotated = count(r"^Found (\d+) unannotated drivers\.$", text, "parasitic annotation")
    partial = count(r"^Found (\d+) partially unannotated drivers\.$", text, "parasitic annotation")
    if unannotated > dangling or partial:
        raise PowerError(f"SPEF leaves {unannotated - dangling} drivers without and {partial} partly without parasitics")

    # report_activity_annotation leaves out the vcd row when nothing matched
    annotated = count(r"^vcd\s+(\d+)$", text)
    missing = count(r"^unannotated\s+(\d+)$", text, "activity annotation")
    if annotated == 0 or missing:
        raise PowerError(f"VCD sets {annotated} pins and misses {missing}")

    match = re.search(r"^Total" + 4 * r"\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise PowerError("no total in the power report")
    try:
        internal, switching, leakage, total = (float(value) for value in match.groups())
    except ValueError as error:
        raise PowerError(f"garbled total in the power report: {match.group(0)}") from error
    if min(internal, switching, leakage) < 0 or total <= 0 \
            or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise PowerError("power report does not add up")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def main(argv):
    if len(argv) != 2:
        print("usage: sequencer_power.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        results = route(work)
        power = analyse(work, results, activity(work, results))
    except PowerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"logic_internal_uw = {power['internal'] * 1e6:.4f}")
    print(f"logic_switching_uw = {power['switching'] * 1e6:.4f}")
    print(f"logic_leakage_uw = {power['leakage'] * 1e6:.4f}")
    print(f"logic_uw = {power['total'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
