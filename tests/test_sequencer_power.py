# ==============================================================================
# test_sequencer_power.py   known answers for the routed sequencer power
# ==============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from isard import measure, power

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "sequencer_power.py"
SPEC = importlib.util.spec_from_file_location("sequencer_power", SCRIPT)
sequencer_power = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(sequencer_power)

REPORT = """\
Annotated 948 pin activities.
dangling drivers 11
Found 11 unannotated drivers.
Found 0 partially unannotated drivers.
vcd           948
unannotated     0
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.233202e-06 4.634257e-08 5.499512e-10 1.280094e-06  46.8%
Combinational        2.052909e-07 3.107590e-07 7.522931e-10 5.168022e-07  18.9%
Clock                5.445590e-07 3.964218e-07 6.593160e-11 9.410468e-07  34.4%
Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
Pad                  0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%
------------------------------------------------------------------------
Total                1.983052e-06 7.535234e-07 1.368176e-09 2.737943e-06 100.0%
                            72.4%        27.5%         0.0%
"""


# ------------------------------------------------------------------------------
# Power report
# ------------------------------------------------------------------------------

def test_report_known_answer():
    figures = sequencer_power.read_report(REPORT)
    assert figures["internal"] == pytest.approx(1.983052e-06)
    assert figures["switching"] == pytest.approx(7.535234e-07)
    assert figures["leakage"] == pytest.approx(1.368176e-09)
    assert figures["total"] == pytest.approx(2.737943e-06)


@pytest.mark.parametrize("text", [
    "",
    REPORT.split("Group")[0],
    REPORT.replace("7.535234e-07", "7.5352x4e-07"),
    REPORT.replace("2.737943e-06 100.0%", "3.737943e-06 100.0%"),
], ids=["empty", "no total", "garbled total", "sum mismatch"])
def test_report_missing_or_garbled_fails(text):
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.read_report(text)


def test_report_spef_gap_fails():
    text = REPORT.replace("Found 11 unannotated", "Found 52 unannotated")
    with pytest.raises(sequencer_power.PowerError, match="41 drivers"):
        sequencer_power.read_report(text)


def test_report_without_annotation_counts_fails():
    text = REPORT.replace("dangling drivers 11\n", "")
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.read_report(text)


def test_report_scope_mismatch_fails():
    text = REPORT.replace("vcd           948\nunannotated     0", "unannotated   948")
    with pytest.raises(sequencer_power.PowerError, match="VCD sets 0 pins"):
        sequencer_power.read_report(text)


def test_report_tool_error_fails():
    text = "Error: power.tcl, 5 cannot read file 6_final.spef.\n" + REPORT
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.read_report(text)


# ------------------------------------------------------------------------------
# Bench side
# ------------------------------------------------------------------------------

def started(folder, program):
    output = open(folder / "sequencer_power.log", "w")
    process = subprocess.Popen([sys.executable, "-c", program], stdout=output, stderr=subprocess.STDOUT)
    return str(folder), output, process


def test_logic_figures_read(tmp_path):
    program = ("print('logic_internal_uw = 1.9831'); print('logic_switching_uw = 0.7535'); "
               "print('logic_leakage_uw = 0.0014'); print('logic_uw = 2.7379')")
    figures = power.finish_logic(started(tmp_path, program))
    assert figures["logic_uw"] == pytest.approx(2.7379)
    assert list(figures) == ["logic_internal_uw", "logic_switching_uw", "logic_leakage_uw", "logic_uw"]


@pytest.mark.parametrize("program", [
    "import sys; print('logic_uw = 2.7379'); sys.exit(1)",
    "print('logic_uw = 2.7379')",
], ids=["failed run", "missing figures"])
def test_logic_failure_fails(tmp_path, program):
    with pytest.raises(measure.MeasureError):
        power.finish_logic(started(tmp_path, program))
