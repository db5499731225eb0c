#!/usr/bin/env python3
# ==============================================================================
# sequencer_power.py   sequencer power from Yosys, Icarus and OpenSTA
# ==============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "rtl"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBRARY = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = LIBRARY / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_MODELS = [LIBRARY / "verilog" / "primitives.v", LIBRARY / "verilog" / "sky130_fd_sc_hd.v"]

PERIOD_NS = 1e3 / 0.6
OUTPUT_LOAD_PF = 0.005

NETLIST = BUILD / "isard_sequencer_synth.v"
VCD = BUILD / "isard_sequencer_power.vcd"
BENCH = ROOT / "tests" / "logic" / "tb_isard_sequencer_power.sv"


def run(command, log):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed, see {log}")


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

def synthesise():
    script = f"""
read_liberty -lib {LIBERTY}
read_slang rtl/isard_sequencer.sv
synth -top isard_sequencer -flatten
dfflibmap -liberty {LIBERTY} -dont_use *lpflow*
abc -liberty {LIBERTY} -dont_use *lpflow*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean
check -assert
stat -liberty {LIBERTY}
write_verilog -noattr -noexpr {NETLIST}
"""
    (BUILD / "synth.ys").write_text(script)
    run(["yosys", "-q", "-l", str(BUILD / "synth.log"), "-s", str(BUILD / "synth.ys")],
        BUILD / "synth.out")


# ------------------------------------------------------------------------------
# Gate-level activity
# ------------------------------------------------------------------------------

def simulate():
    program = BUILD / "power.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "tb_isard_sequencer_power",
         "-I", str(BENCH.parent), "-o", str(program), str(BENCH), str(NETLIST)] + [str(path) for path in CELL_MODELS],
        BUILD / "power_compile.log")
    run(["vvp", "-n", str(program)], BUILD / "power_sim.log")
    if not VCD.is_file() or VCD.stat().st_size == 0:
        sys.exit(f"no activity written to {VCD}")


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def analyse():
    script = f"""
read_liberty {LIBERTY}
read_verilog {NETLIST}
link_design isard_sequencer
create_clock -name clk -period {PERIOD_NS:.3f} [get_ports clk]
set_load {OUTPUT_LOAD_PF} [all_outputs]
read_vcd -scope tb_isard_sequencer_power/dut {VCD}
report_power -digits 6
exit
"""
    (BUILD / "power.tcl").write_text(script)
    log = BUILD / "power_sta.log"
    run(["sta", "-no_init", "-no_splash", "-exit", str(BUILD / "power.tcl")], log)
    report = log.read_text()
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.MULTILINE)
    if not match:
        sys.exit(f"no total in the power report, see {log}")
    internal, switching, leakage, total = (float(value) for value in match.groups())
    if abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
        sys.exit(f"power report does not add up, see {log}")
    return internal, switching, leakage, total


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    synthesise()
    simulate()
    internal, switching, leakage, total = analyse()
    print(f"logic_internal_uw = {internal * 1e6:.4f}")
    print(f"logic_switching_uw = {switching * 1e6:.4f}")
    print(f"logic_leakage_uw = {leakage * 1e6:.4f}")
    print(f"logic_uw = {total * 1e6:.4f}")


if __name__ == "__main__":
    main()
