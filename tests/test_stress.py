# ==============================================================================
# test_stress.py   oxide and Vds margin of the switches
# ==============================================================================

import pytest

from isard import measure, stress

CELLS = """
.subckt bit_switch vdd vss vin vref vg hold hold_n bit bot
XMref bot ref_gate vref vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1
+ ad='0.29' m=1
XMground bot ground_gate vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1
XMbit_n bit_n bit vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XCbig bot vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends
.subckt gate_generator vdd vss clk track vin vg
XMcascode vg vdd pull_mid vss sky130_fd_pr__nfet_01v8 L=0.5 W=48 nf=8
.ends
.subckt comparator vdd vss clk comp_en inp inn out lat_p lat_n
XMinp lat_n inp tail vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1
XMlatch lat_p lat_n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1
.ends
"""

CORE = """
.subckt isard_adc_core vdd vss vin vref vcm clk track b0 vg top
xgate vdd vss clk track vin vg gate_generator
xswitch0 vdd vss vin vref vg hold hold_n b0 bot0 bit_switch
xcomp vdd vss clk comp_en top vcm comp lat_p lat_n comparator
.ends
.subckt isard_adc vdd vss vin vref vcm clk rst_n vg top
xcore vdd vss vin vref vcm clk track
+ b0 vg top isard_adc_core
.ends
"""

TOP = {"vdd": "vdd", "vss": "vss", "vin": "vin", "vref": "vref", "vcm": "vcm", "clk": "clk",
       "rst_n": "rst_n", "vg": "vg", "top": "top"}


def probe():
    return stress.Probe.from_text(CELLS, CORE, "xadc.xcore", "isard_adc", TOP)


def test_nets_named_from_the_top():
    devices = {device.label: device for device in probe().devices}
    ref = devices["xswitch0.xmref"]
    assert (ref.polarity, ref.gate, ref.drain, ref.source) == (
        "p", "xadc.xcore.xswitch0.ref_gate", "xadc.xcore.bot0", "vref")
    ground = devices["xswitch0.xmground"]
    assert (ground.polarity, ground.drain, ground.source) == ("n", "xadc.xcore.bot0", "vss")
    assert devices["xswitch0.xmref"].vds_counted


def test_logic_behind_the_drivers_kept_apart():
    devices = {device.label: device for device in probe().devices}
    assert devices["xswitch0.xmref"].signal and devices["xgate.xmcascode"].signal
    assert devices["xcomp.xminp"].signal
    assert not devices["xswitch0.xmbit_n"].signal
    figures = figures_for({"xswitch0.xmbit_n": (2.5, 0.1)})
    assert stress.margin(figures, 1.8, probe())[1] != "xswitch0.xmbit_n"
    assert stress.ranked(figures, 1.8, probe(), signal=False)[0] == (pytest.approx(-0.7), "xswitch0.xmbit_n", "oxide")


def test_capacitors_and_inner_comparator_devices_left_out():
    labels = [device.label for device in probe().devices]
    assert "xswitch0.xcbig" not in labels
    assert "xcomp.xmlatch" not in labels
    assert "xcomp.xminp" in labels


def test_cascode_counts_oxide_only():
    cascode = [device for device in probe().devices if device.label == "xgate.xmcascode"][0]
    assert not cascode.vds_counted
    lines = "\n".join(probe().control_lines(6e-6))
    index = [device.label for device in probe().devices].index("xgate.xmcascode")
    assert f"stress_{index}_oxide_v" in lines
    assert f"stress_{index}_vds_v" not in lines


def test_control_lines_use_the_window_and_threshold():
    lines = probe().control_lines(6e-6)
    assert lines[0] == "let stress_window = time ge 6.0000000e-06"
    assert any("gt 0.3" in line for line in lines)
    assert "v(xadc.xcore.bot0)" in probe().save_line()


def figures_for(values):
    """values: label -> (oxide, vds)"""
    figures = {}
    for index, device in enumerate(probe().devices):
        oxide, vds = values.get(device.label, (0.5, 0.5))
        figures[f"stress_{index}_oxide_v"] = oxide
        if device.vds_counted:
            figures[f"stress_{index}_vds_v"] = vds
    return figures


def test_margin_known_answer_and_sign():
    figures = figures_for({"xswitch0.xmground": (1.9, 1.2)})
    margin, device, kind = stress.margin(figures, 1.8, probe())
    assert margin == pytest.approx(-0.1)
    assert (device, kind) == ("xswitch0.xmground", "oxide")


def test_margin_picks_the_worst_in_both_orders():
    first = figures_for({"xswitch0.xmref": (1.2, 1.7), "xswitch0.xmground": (1.0, 1.4)})
    second = figures_for({"xswitch0.xmref": (1.0, 1.4), "xswitch0.xmground": (1.2, 1.7)})
    assert stress.margin(first, 1.8, probe()) == (pytest.approx(0.1), "xswitch0.xmref", "vds")
    assert stress.margin(second, 1.8, probe()) == (pytest.approx(0.1), "xswitch0.xmground", "vds")


def test_missing_figure_fails():
    figures = figures_for({})
    del figures["stress_1_vds_v"]
    with pytest.raises(measure.MeasureError):
        stress.margin(figures, 1.8, probe())


def test_garbled_figure_fails():
    figures = figures_for({"xswitch0.xmref": (-0.2, 0.3)})
    with pytest.raises(measure.MeasureError):
        stress.margin(figures, 1.8, probe())
    with pytest.raises(measure.MeasureError):
        stress.margin(figures_for({}), float("nan"), probe())


def test_missing_instance_fails():
    with pytest.raises(measure.MeasureError):
        stress.Probe.from_text(CELLS, CORE, "xadc.xnothing", "isard_adc", TOP)


def test_ranked_lists_every_voltage_worst_first():
    figures = figures_for({"xswitch0.xmref": (1.2, 1.7), "xswitch0.xmground": (1.9, 1.0)})
    listed = stress.ranked(figures, 1.8, probe())
    assert listed[0] == (pytest.approx(-0.1), "xswitch0.xmground", "oxide")
    assert listed[1] == (pytest.approx(0.1), "xswitch0.xmref", "vds")
    assert len(listed) + len(stress.ranked(figures, 1.8, probe(), signal=False)) == len(figures)
    assert [entry[0] for entry in listed] == sorted(entry[0] for entry in listed)
