# ==============================================================================
# test_benches.py   CPU time figures and the convert bench deck
# ==============================================================================

import os
import subprocess
import sys
import time

import pytest

from isard import benchdeck, convert, measure, posts

BURN_S = 0.4


def burn(seconds):
    finish = time.process_time() + seconds
    while time.process_time() < finish:
        pass


# ------------------------------------------------------------------------------
# CPU time of command benches
# ------------------------------------------------------------------------------

def test_cpu_seconds_counts_own_time():
    before = benchdeck.cpu_seconds()
    burn(BURN_S)
    spent = benchdeck.cpu_seconds() - before
    assert 0.9 * BURN_S < spent < 1.5 * BURN_S


def test_cpu_seconds_counts_waited_children():
    before = benchdeck.cpu_seconds()
    loop = f"import time\nfinish = time.process_time() + {BURN_S}\nwhile time.process_time() < finish: pass"
    subprocess.run([sys.executable, "-c", loop], check=True)
    spent = benchdeck.cpu_seconds() - before
    assert 0.9 * BURN_S < spent < 1.5 * BURN_S + 0.5


def test_timed_keeps_exit_status_and_prints_cpu(capfd):
    assert benchdeck.timed([sys.executable, "-c", "print('failures = 0')"]) == 0
    assert benchdeck.timed([sys.executable, "-c", "import sys; sys.exit(3)"]) == 3
    figures = measure.parse_figures(capfd.readouterr().out)
    assert figures["failures"] == 0
    assert figures["cpu_s"] >= 0


def test_timed_missing_command_fails(capfd):
    assert benchdeck.timed(["no_such_command_of_the_bench"]) == 1
    assert benchdeck.timed([]) == 2
    assert "cpu_s" not in capfd.readouterr().out


# ------------------------------------------------------------------------------
# CPU time of deck benches
# ------------------------------------------------------------------------------

def test_process_times_of_own_process():
    burn(BURN_S)
    name, parent, seconds = posts.process_times(os.getpid())
    assert parent == os.getppid()
    assert name.startswith("python") or name == "pytest"
    own = benchdeck.cpu_seconds()
    assert 0.8 * own - 0.05 < seconds < 1.2 * own + 0.05


def test_simulator_cpu_walks_up_to_named_process():
    name, _, _ = posts.process_times(os.getpid())
    burn(BURN_S)
    child = subprocess.run(
        [sys.executable, "-c", f"from isard import posts; print(posts.simulator_cpu(name={name!r}))"],
        check=True, capture_output=True, text=True,
        cwd=os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    assert float(child.stdout) >= BURN_S * 0.9


def test_simulator_cpu_without_simulator_fails():
    with pytest.raises(measure.MeasureError):
        posts.simulator_cpu(name="no_such_simulator")


def test_deck_cpu_known_answer(tmp_path, capsys):
    (tmp_path / "run.log").write_text("No. of Data Rows : 100\nngspice cpu time 123.46 s\n")
    posts.deck_cpu(str(tmp_path))
    assert measure.parse_figures(capsys.readouterr().out) == {"cpu_s": 123.5}


@pytest.mark.parametrize("log", [
    "No. of Data Rows : 100\n",
    "ngspice cpu time 12.5 s\nngspice cpu time 13.0 s\n",
    "ngspice cpu time 1.2.3 s\n",
    "ngspice cpu time 0.00 s\n",
])
def test_deck_cpu_missing_or_garbled_fails(tmp_path, log):
    (tmp_path / "run.log").write_text(log)
    with pytest.raises(measure.MeasureError):
        posts.deck_cpu(str(tmp_path))


def test_deck_cpu_without_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        posts.deck_cpu(str(tmp_path))


# ------------------------------------------------------------------------------
# Convert bench deck
# ------------------------------------------------------------------------------

class FixedProbe:
    def save_line(self):
        return ".save v(xadc.xcore.vg)"

    def control_lines(self, start):
        return [f"echo stress_start = {start:.4e}"]


def test_convert_deck_order_and_length():
    env = {"header": "/h.spice", "netlist": "/n.spice"}
    text = convert.deck(env, "/root", FixedProbe())
    lines = text.splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(benchdeck.CLOCK_START + 152 * benchdeck.PERIOD, rel=1e-6)
    order = [lines.index(line) for line in (tran, next(line for line in lines if line.startswith("wrdata convert.txt")),
                                            "echo stress_start = 6.0000e-06", ".endc")]
    assert order == sorted(order)
    assert "set num_threads=1" in lines
    assert ".include /root/benches/converter_fixture.spice" in lines
    assert ".include /root/benches/convert_inputs.spice" in lines
    assert ".save v(xadc.xcore.vg)" in lines
