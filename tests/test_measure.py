# ==============================================================================
# test_measure.py   known answers for the bench measurements
# ==============================================================================

import os

import pytest

from isard import measure, posts

VDD = 1.8
VREF = 1.5
PERIOD = 1.0 / 600e3


def square(times, period, high=VDD, delay=0.0):
    return [high if ((when - delay) % period) < period / 2 and when >= delay else 0.0 for when in times]


def write_wrdata(path, time, columns):
    with open(path, "w") as handle:
        for index, when in enumerate(time):
            handle.write(" ".join(f"{when:.12e} {column[index]:.6e}" for column in columns) + "\n")


# ------------------------------------------------------------------------------
# Waveform primitives
# ------------------------------------------------------------------------------

def test_value_at_interpolates():
    assert measure.value_at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)


def test_value_at_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0, 1], [0, 1], 2)


def test_crossings_direction():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert measure.crossings(time, values, 1, rising=True) == pytest.approx([0.5, 2.5])
    assert measure.crossings(time, values, 1, rising=False) == pytest.approx([1.5, 3.5])


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["a", "b"])


def test_read_wrdata_short_row_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 1 0 2\n1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(path), ["a", "b"])


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(str(tmp_path / "absent.txt"), ["a"])


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_ideal_code_known_answers():
    lsb = VREF / 1024
    assert measure.ideal_code(0.5 * lsb, VREF) == 0
    assert measure.ideal_code(511.5 * lsb, VREF) == 511
    assert measure.ideal_code(1000.5 * lsb, VREF) == 1000
    assert measure.ideal_code(2.0, VREF) == 1023
    assert measure.ideal_code(-0.1, VREF) == 0


def test_read_code_bit_order():
    time = [0, 1]
    bits = [[VDD, VDD]] + [[0, 0]] * 8 + [[VDD, VDD]]
    assert measure.read_code(time, bits, 0.5, VDD / 2) == 513


def test_worst_code_error_both_orders():
    assert measure.worst_code_error([10, 20, 33], [10, 22, 30]) == 3
    assert measure.worst_code_error([33, 20, 10], [30, 22, 10]) == 3
    assert measure.worst_code_error([8, 20], [10, 20]) == 2


def test_worst_code_error_count_mismatch_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_code_error([1, 2], [1, 2, 3])
    with pytest.raises(measure.MeasureError):
        measure.worst_code_error([], [])


def test_good_codes_counts_within_one_lsb():
    assert measure.good_codes([100, 101, 99, 102, 98, 100], 100) == 4
    assert measure.good_codes([98, 102], 100) == 0


def test_good_codes_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.good_codes([], 100)


def test_calibration_cycles_counts_edges():
    step = PERIOD / 40
    time = [index * step for index in range(40 * 70)]
    clock = square(time, PERIOD, delay=PERIOD / 4)
    release = 2.1 * PERIOD
    finish = release + 51 * PERIOD
    reset_n = [VDD if when > release else 0.0 for when in time]
    cal_done = [VDD if when > finish else 0.0 for when in time]
    assert measure.calibration_cycles(time, clock, reset_n, cal_done, VDD / 2) == 51


def test_calibration_cycles_without_done_fails():
    time = [0, 1, 2, 3]
    with pytest.raises(measure.MeasureError):
        measure.calibration_cycles(time, [0, VDD, 0, VDD], [0, VDD, VDD, VDD], [0, 0, 0, 0], VDD / 2)


# ------------------------------------------------------------------------------
# Offset from a staircase
# ------------------------------------------------------------------------------

def test_staircase_offset_known_answer():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    assert measure.staircase_offset(levels, [1, 1, 1, 1, 0, 0]) == pytest.approx(1.5)
    assert measure.staircase_offset(levels, [1, 0, 0, 0, 0, 0]) == pytest.approx(-1.5)


def test_staircase_offset_out_of_range_fails():
    with pytest.raises(measure.OutsideStaircase):
        measure.staircase_offset([0.0, 1.0, 2.0], [1, 1, 1])
    with pytest.raises(measure.OutsideStaircase):
        measure.staircase_offset([0.0, 1.0, 2.0], [0, 0, 0])


def test_staircase_offset_non_monotonic_fails():
    for decisions in ([1, 0, 1, 0], [0, 1, 1, 0]):
        with pytest.raises(measure.MeasureError) as caught:
            measure.staircase_offset([0.0, 1.0, 2.0, 3.0], decisions)
        assert not isinstance(caught.value, measure.OutsideStaircase)
    with pytest.raises(measure.MeasureError):
        measure.staircase_offset([0.0, 1.0, 2.0], [1, 2, 0])


def test_search_wide_falls_back_only_when_outside(monkeypatch):
    from isard import trim
    tried = []

    def search(env, root, label, passes, select, code=128):
        tried.append(label)
        if passes is trim.TRIMMED:
            raise measure.OutsideStaircase("outside")
        return (-7.5, 0, code)

    monkeypatch.setattr(trim, "search", search)
    assert trim.search_wide({}, "/", "trimmed", [trim.TRIMMED, trim.TRIMMED_WIDE], trim.SEQUENCER) == (-7.5, 0, 128)
    assert tried == ["trimmed", "trimmed_wide"]

    def noisy(env, root, label, passes, select, code=128):
        raise measure.MeasureError("not monotonic")

    monkeypatch.setattr(trim, "search", noisy)
    with pytest.raises(measure.MeasureError):
        trim.search_wide({}, "/", "trimmed", [trim.TRIMMED, trim.TRIMMED_WIDE], trim.SEQUENCER)


def test_search_wide_outside_every_plan_fails(monkeypatch):
    from isard import trim

    def search(env, root, label, passes, select, code=128):
        raise measure.OutsideStaircase("outside")

    monkeypatch.setattr(trim, "search", search)
    with pytest.raises(measure.OutsideStaircase):
        trim.search_wide({}, "/", "code128", [trim.FIXED_128, trim.FIXED_128_WIDE], trim.FIXED)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_average_power_known_answer():
    time = [0.0, 1e-6, 2e-6]
    current = [-1e-6, -3e-6, -1e-6]
    # average current 2 uA from 1.8 V is 3.6 uW
    assert measure.average_power_uw(time, [current], [1.8], 0.0, 2e-6) == pytest.approx(3.6)


def test_average_power_sign_and_sum():
    time = [0.0, 1e-6]
    supply = [-2e-6, -2e-6]
    reference = [-1e-6, -1e-6]
    assert measure.average_power_uw(time, [supply, reference], [1.8, 1.5], 0.0, 1e-6) == pytest.approx(5.1)
    assert measure.average_power_uw(time, [[2e-6, 2e-6]], [1.8], 0.0, 1e-6) == pytest.approx(-3.6)


def test_average_power_empty_window_fails():
    with pytest.raises(measure.MeasureError):
        measure.average_power_uw([0, 1], [[0, 0]], [1.8], 1, 1)


def test_parse_figures():
    text = "junk line\nlogic_uw = 1.25\n  total_uw=3e-1\nnot = a number\n"
    assert measure.parse_figures(text) == {"logic_uw": 1.25, "total_uw": 0.3}


# ------------------------------------------------------------------------------
# Whole-converter post-processing on a synthetic record
# ------------------------------------------------------------------------------

def synthetic_convert(path, codes, inputs, shift_input=False):
    """A converter record: calibration, then one valid strobe a frame."""
    step = PERIOD / 20
    release = 3 * PERIOD + 0.3 * PERIOD
    finish = release + 51 * PERIOD
    first_valid = finish + 2 * 12 * PERIOD
    total = first_valid + len(codes) * 12 * PERIOD + 2 * PERIOD
    time = [index * step for index in range(int(total / step))]
    clock = square(time, PERIOD)
    reset_n = [VDD if when > release else 0.0 for when in time]
    cal_done = [VDD if when > finish else 0.0 for when in time]
    valid = [0.0] * len(time)
    bits = [[0.0] * len(time) for _ in range(10)]
    vin = [inputs[0]] * len(time)
    for frame, (code, level) in enumerate(zip(codes, inputs)):
        strobe = first_valid + frame * 12 * PERIOD
        sampled = strobe - posts.SAMPLE_BEFORE_VALID * PERIOD
        for index, when in enumerate(time):
            if strobe <= when < strobe + PERIOD:
                valid[index] = VDD
            if when >= strobe:
                for bit in range(10):
                    bits[bit][index] = VDD if (code >> (9 - bit)) & 1 else 0.0
            change = sampled - (6 * PERIOD if not shift_input else 0.5 * PERIOD)
            if when >= change:
                vin[index] = level
    write_wrdata(path, time, [clock, reset_n, cal_done, valid, vin, *bits])


def test_convert_post_known_answer(tmp_path, capsys):
    lsb = VREF / 1024
    wanted = [1000, 20, 900, 100, 700, 300, 600, 400]
    inputs = [(code + 0.5) * lsb for code in wanted]
    measured = list(wanted)
    measured[3] += 2
    measured[6] -= 3
    synthetic_convert(str(tmp_path / "convert.txt"), measured, inputs)
    posts.convert(str(tmp_path), VDD, VREF)
    figures = measure.parse_figures(capsys.readouterr().out)
    assert figures["error_lsb"] == 3
    assert figures["cal_cycles"] == 51
    assert figures["code_0"] == 1000


def test_convert_post_moving_input_fails(tmp_path):
    lsb = VREF / 1024
    wanted = [1000, 20, 900, 100, 700, 300, 600, 400]
    inputs = [(code + 0.5) * lsb for code in wanted]
    synthetic_convert(str(tmp_path / "convert.txt"), wanted, inputs, shift_input=True)
    with pytest.raises(measure.MeasureError):
        posts.convert(str(tmp_path), VDD, VREF)


def test_convert_post_too_few_codes_fails(tmp_path):
    lsb = VREF / 1024
    synthetic_convert(str(tmp_path / "convert.txt"), [1000, 20], [1000.5 * lsb, 20.5 * lsb])
    with pytest.raises(measure.MeasureError):
        posts.convert(str(tmp_path), VDD, VREF)


def strike_deck(nodes):
    return "\n".join(f"istrike{number} 0 {node} exp(0 {{peak}} {{s}} {{tau_r}} {{s}} {{tau_d}})"
                     for number, node in enumerate(nodes, 1)) + "\n"


def test_strike_post_counts(tmp_path, capsys):
    lsb = VREF / 1024
    codes = [300] + [300] * 10 + [301, 299, 302, 250, 300, 298]
    synthetic_convert(str(tmp_path / "strike.txt"), codes, [300.5 * lsb] * len(codes))
    (tmp_path / "run.sp").write_text(strike_deck(["sgate"] * 8 + ["vg"] * 8))
    posts.strike(str(tmp_path), VDD, VREF)
    figures = measure.parse_figures(capsys.readouterr().out)
    assert figures["good_codes"] == 13
    assert figures["reference_code"] == 300
    assert figures["worst_error_sgate_lsb"] == 0
    assert figures["worst_error_vg_lsb"] == 50


def test_strike_post_without_deck_fails(tmp_path):
    lsb = VREF / 1024
    codes = [300] * 17
    synthetic_convert(str(tmp_path / "strike.txt"), codes, [300.5 * lsb] * len(codes))
    with pytest.raises(measure.MeasureError):
        posts.strike(str(tmp_path), VDD, VREF)


def test_strike_post_too_few_codes_fails(tmp_path):
    lsb = VREF / 1024
    codes = [300] * 9
    synthetic_convert(str(tmp_path / "strike.txt"), codes, [300.5 * lsb] * len(codes))
    (tmp_path / "run.sp").write_text(strike_deck(["sgate"] * 8 + ["vg"] * 8))
    with pytest.raises(measure.MeasureError):
        posts.strike(str(tmp_path), VDD, VREF)


def test_struck_nodes_in_order():
    deck = strike_deck(["sgate", "vg"]) + "* istrike3 0 top exp( is a comment\n"
    assert measure.struck_nodes(deck) == ["sgate", "vg"]


def test_struck_nodes_gap_fails():
    deck = "istrike1 0 sgate exp(0 1 2 3 4 5)\nistrike3 0 vg exp(0 1 2 3 4 5)\n"
    with pytest.raises(measure.MeasureError):
        measure.struck_nodes(deck)
    with pytest.raises(measure.MeasureError):
        measure.struck_nodes("* no strikes\n")


def test_worst_error_by_node_both_orders():
    assert measure.worst_error_by_node([100, 97, 102, 100], 100, ["a", "a", "b", "b"]) == {"a": 3, "b": 2}
    assert measure.worst_error_by_node([102, 100, 100, 97], 100, ["a", "a", "b", "b"]) == {"a": 2, "b": 3}
    with pytest.raises(measure.MeasureError):
        measure.worst_error_by_node([100, 100], 100, ["a"])


def test_posts_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert posts.main(["posts", "track"]) == 1
    assert posts.main(["posts", "nonsense"]) == 2


def test_run_command_exit_codes(capsys):
    def fails():
        raise measure.MeasureError("no waveform")
    commands = {"good": lambda: print("figure = 1"), "bad": fails}
    assert measure.run_command(["m", "good"], "m", commands) == 0
    assert measure.run_command(["m", "bad"], "m", commands) == 1
    assert measure.run_command(["m"], "m", commands) == 2
    assert measure.run_command(["m", "good", "extra"], "m", commands) == 2
    assert "error: no waveform" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# ngspice log screening
# ------------------------------------------------------------------------------

def test_failure_pattern():
    from isard import benchdeck
    assert benchdeck.FAILURE.search("Error: no such vector v(x)\n")
    assert benchdeck.FAILURE.search("doAnalyses: TRAN:  Timestep too small\n")
    assert not benchdeck.FAILURE.search("Error: time reversal (1e-4->0.9e-4) in Icarus Shim VPI!\n")
    assert len(benchdeck.REVERSAL.findall("Error: time reversal (1->0.9) in Icarus Shim VPI!\n" * 2)) == 2
    assert not benchdeck.FAILURE.search("ngspice 3 -> tran 50n 1e-4\nNo. of Data Rows : 10\n")


# ------------------------------------------------------------------------------
# Trim bench
# ------------------------------------------------------------------------------

def test_trim_deck_carries_its_parameters():
    from isard import trim
    env = {"header": "h.spice", "netlist": "n.spice"}
    text = trim.deck(env, "/root", -24.0, 0.5, trim.FIXED, 5, 24, "out.txt")
    assert ".param start=-24 step=0.5 select=1e+13" in text
    assert "fixed2=1" in text and "fixed0=1" in text and "fixed1=0" in text and "fixed7=0" in text
    assert "{vcm + 1m*(start + 3*step)}" in text
    # a fixed code of 24 decisions runs inside the calibration and stops at edge 56
    assert f"tran 200n {trim.CLOCK_START + 56 * trim.PERIOD:.6e}" in text


def test_trim_decision_edges():
    from isard import trim
    edges = trim.decision_edges(70)
    assert edges[:3] == [7.5, 9.5, 11.5] and edges[23] == 53.5
    assert edges[24:27] == [56.5, 57.5, 58.5] and edges[33] == 65.5 and edges[34] == 68.5
    assert edges[-1] == 69.5
    assert trim.early(trim.FIXED, 24) and not trim.early(trim.FIXED, 48)
    assert not trim.early(trim.SEQUENCER, 12)
    assert trim.stop_edge(trim.FIXED, 24) == 56
    assert trim.stop_edge(trim.SEQUENCER, 12) == 75


def test_trim_decisions_known_offset():
    from isard import trim
    step = trim.PERIOD / 400
    edges = trim.STAIRCASE_EDGE + 40
    time = [index * step for index in range(int((trim.CLOCK_START + edges * trim.PERIOD) / step))]
    clock = square(time, trim.PERIOD, delay=trim.CLOCK_START)
    vcm = [0.6] * len(time)
    reference, comp_en, comp = [], [], []
    offset_mv = 3.2
    for when in time:
        edge = int((when - trim.CLOCK_START) / trim.PERIOD)
        level = -10.0 + max(0, edge - trim.STAIRCASE_EDGE) * 0.5
        reference.append(0.6 + 1e-3 * level)
        comp_en.append(VDD)
        comp.append(VDD if level < offset_mv else 0.0)
    waves = {"clk": clock, "comp_en": comp_en, "comp": comp, "reference": reference, "vcm": vcm}
    found = trim.decisions(time, waves, VDD / 2)
    offset = measure.staircase_offset([level for level, _ in found], [decided for _, decided in found])
    assert offset == pytest.approx(3.25, abs=0.01)
    marked = [edge + 0.5 for edge in range(edges)]
    assert trim.decisions(time, waves, VDD / 2, marked=marked) == found
    with pytest.raises(measure.MeasureError):
        trim.decisions(time, waves, VDD / 2, marked=marked[:-10])
