#!/usr/bin/env python3
# ==============================================================================
# comparator.py   writes the comparator schematic
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import xschem_writer  # noqa: E402

# ------------------------------------------------------------------------------
# Ports, in subcircuit order
# ------------------------------------------------------------------------------

PORTS = [
    ("iopin", "vdd"),
    ("iopin", "vss"),
    ("ipin",  "clk"),
    ("ipin",  "comp_en"),
    ("ipin",  "inp"),
    ("ipin",  "inn"),
    ("opin",  "out"),
    ("iopin", "lat_p"),
    ("iopin", "lat_n"),
]

# ------------------------------------------------------------------------------
# Devices: name, model, W, L, nf, drain, gate, source, body, reason
# ------------------------------------------------------------------------------

LOGIC_N = dict(model="nfet_01v8", w=0.42, l=0.15)
LOGIC_P = dict(model="pfet_01v8", w=0.84, l=0.15)


def logic(name, kind, d, g, s, b, reason):
    size = LOGIC_N if kind == "n" else LOGIC_P
    return (name, size["model"], size["w"], size["l"], 1, d, g, s, b, reason)


DEVICES = [
    # clock gating: rst = !( !clk & comp_en )
    logic("MCKP", "p", "clk_b", "clk", "vdd", "vdd", "clock inverter, logic size"),
    logic("MCKN", "n", "clk_b", "clk", "vss", "vss", "clock inverter, logic size"),
    logic("MGP1", "p", "eval_n", "clk_b", "vdd", "vdd", "gating NAND, logic size"),
    logic("MGP2", "p", "eval_n", "comp_en", "vdd", "vdd", "gating NAND, logic size"),
    logic("MGN1", "n", "eval_n", "clk_b", "gate_mid", "vss", "gating NAND, logic size"),
    logic("MGN2", "n", "gate_mid", "comp_en", "vss", "vss", "gating NAND, logic size"),
    logic("MBP1", "p", "eval", "eval_n", "vdd", "vdd", "buffer, logic size"),
    logic("MBN1", "n", "eval", "eval_n", "vss", "vss", "buffer, logic size"),
    ("MBP2", "pfet_01v8", 1.68, 0.15, 1, "rst", "eval", "vdd", "vdd",
     "2x drive for tail and four reset gates"),
    ("MBN2", "nfet_01v8", 0.84, 0.15, 1, "rst", "eval", "vss", "vss",
     "2x drive for tail and four reset gates"),

    # tail and input pair
    ("MTAIL", "pfet_01v8_lvt", 0.84, 2, 1, "tail", "rst", "vdd", "vdd",
     "long tail sets the current, pair in moderate inversion"),
    ("MINP", "pfet_01v8_lvt", 10, 2, 2, "lat_n", "inp", "tail", "vdd",
     "lvt for headroom at vcm 0.6 V, 20 um2 for offset, long for trim range"),
    ("MINN", "pfet_01v8_lvt", 10, 2, 2, "lat_p", "inn", "tail", "vdd",
     "lvt for headroom at vcm 0.6 V, 20 um2 for offset, long for trim range"),

    # regenerative latch
    ("MLPN", "pfet_01v8_lvt", 1, 0.35, 1, "out_n", "out_p", "lat_n", "vdd",
     "lvt cross pair turns on early in integration"),
    ("MLPP", "pfet_01v8_lvt", 1, 0.35, 1, "out_p", "out_n", "lat_p", "vdd",
     "lvt cross pair turns on early in integration"),
    ("MLNN", "nfet_01v8", 0.84, 0.15, 1, "out_n", "out_p", "vss", "vss",
     "cross NMOS, regeneration"),
    ("MLNP", "nfet_01v8", 0.84, 0.15, 1, "out_p", "out_n", "vss", "vss",
     "cross NMOS, regeneration"),

    # reset switches
    ("MRIN", "nfet_01v8", 0.84, 0.15, 1, "lat_n", "rst", "vss", "vss",
     "clears lat_n and trim load in the reset phase"),
    ("MRIP", "nfet_01v8", 0.84, 0.15, 1, "lat_p", "rst", "vss", "vss",
     "clears lat_p and trim load in the reset phase"),
    ("MRON", "nfet_01v8", 0.42, 0.15, 1, "out_n", "rst", "vss", "vss",
     "output reset, minimum size"),
    ("MROP", "nfet_01v8", 0.42, 0.15, 1, "out_p", "rst", "vss", "vss",
     "output reset, minimum size"),

    # set and reset inverters, equal loads on out_p and out_n
    logic("MSP", "p", "set_n", "out_p", "vdd", "vdd", "isolates out_p, logic size"),
    logic("MSN", "n", "set_n", "out_p", "vss", "vss", "isolates out_p, logic size"),
    logic("MRP", "p", "clr_n", "out_n", "vdd", "vdd", "isolates out_n, logic size"),
    logic("MRN", "n", "clr_n", "out_n", "vss", "vss", "isolates out_n, logic size"),

    # NAND SR latch holds the decision through reset
    logic("MQP1", "p", "hold", "set_n", "vdd", "vdd", "SR latch, logic size"),
    logic("MQP2", "p", "hold", "hold_b", "vdd", "vdd", "SR latch, logic size"),
    logic("MQN1", "n", "hold", "set_n", "q_mid", "vss", "SR latch, logic size"),
    logic("MQN2", "n", "q_mid", "hold_b", "vss", "vss", "SR latch, logic size"),
    logic("MPP1", "p", "hold_b", "clr_n", "vdd", "vdd", "SR latch, logic size"),
    logic("MPP2", "p", "hold_b", "hold", "vdd", "vdd", "SR latch, logic size"),
    logic("MPN1", "n", "hold_b", "clr_n", "qb_mid", "vss", "SR latch, logic size"),
    logic("MPN2", "n", "qb_mid", "hold", "vss", "vss", "SR latch, logic size"),

    # output buffer
    logic("MOP", "p", "out", "hold_b", "vdd", "vdd", "output inverter, logic size"),
    logic("MON", "n", "out", "hold_b", "vss", "vss", "output inverter, logic size"),
]

def schematic():
    return xschem_writer.schematic("comparator.py", PORTS, DEVICES, columns=6, pitch=400)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else \
        Path(__file__).with_name("comparator.sch")
    target.write_text(schematic())
