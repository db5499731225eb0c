#!/usr/bin/env python3
# ==============================================================================
# trim_array.py   writes the trim array schematic
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import xschem_writer  # noqa: E402

BITS = 8

# ------------------------------------------------------------------------------
# Unit and driver sizes
# ------------------------------------------------------------------------------

UNIT    = dict(model="nfet_01v8", w=0.42, l=0.15)
# Drivers: a quarter of the old per-unit strength (0.5/0.15 NMOS and 1/1 PMOS
# for four units), one finger each, because every finger is a transistor of the
# extracted netlist that every converter bench evaluates. Bit k >= 2 scales the
# width with its 2^k units; bits 1 and 0 and the fixed units take the four-unit
# widths with 2x and 4x the gate length. Finger widths avoid 0.84 um and 0.42 um,
# whose multi-finger bins stop the kit's models in plain ngspice with a negative
# vsat at some finger counts. The PMOS gates are at least 1 um long because at
# 0.15 um each leaks about 0.1 uA at ff and 105 C.
DRIVE_N = dict(model="nfet_01v8", w=0.5, l=0.15)
DRIVE_P = dict(model="pfet_01v8", w=1.0, l=1)
DRIVE_UNITS = 4


def drive(size, weight):
    """Driver of `weight` units: width for four units and more, length below."""
    if weight >= DRIVE_UNITS:
        return dict(size, w=round(size["w"] * weight / DRIVE_UNITS, 2))
    return dict(size, l=round(size["l"] * DRIVE_UNITS / weight, 2))


UNIT_REASON = "minimum gate, one trim step"
UNITS_PER_FINGER = 16

# Latch-node buses of the floor plan: one metal2 bus of about 60 um along the
# unit row for each node, 0.08 fF/um to substrate plus coupling to the other
# bus and the unit contacts. They stand only until the array has a layout.
BUS_WIRE_FF = 12
DRAWN = Path(__file__).with_name("trim_array.tcl").exists()

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "lat_p"), ("iopin", "lat_n")]
PORTS += [("ipin", f"t{bit}") for bit in reversed(range(BITS))]

# ------------------------------------------------------------------------------
# Device list: name, size, drain, gate, source, body, reason
# ------------------------------------------------------------------------------


def devices():
    listing = []

    # Drivers are scaled with their bit. Each unit's gate then sees the same
    # source impedance, so the kick from the rising latch node through the unit
    # gate cancels at code 128 instead of leaving an offset.
    for bit in reversed(range(BITS)):
        weight = 2 ** bit
        drive_p = drive(DRIVE_P, weight)
        drive_n = drive(DRIVE_N, weight)
        reason = f"{weight} units, one finger"
        listing.append((f"MDP{bit}B", drive_p, f"t{bit}_b", f"t{bit}", "vdd", "vdd", reason))
        listing.append((f"MDN{bit}B", drive_n, f"t{bit}_b", f"t{bit}", "vss", "vss", reason))
        listing.append((f"MDP{bit}", drive_p, f"t{bit}_on", f"t{bit}_b", "vdd", "vdd", reason))
        listing.append((f"MDN{bit}", drive_n, f"t{bit}_on", f"t{bit}_b", "vss", "vss", reason))

    # unit drivers of the fixed units
    unit_p = drive(DRIVE_P, 1)
    unit_n = drive(DRIVE_N, 1)
    listing.append(("MDPFIX", unit_p, "fix_on", "vss", "vdd", "vdd", "unit driver, held high"))
    listing.append(("MDNFIX", unit_n, "fix_on", "vss", "vss", "vss", "unit driver, held high"))
    listing.append(("MDPDUM", unit_p, "dum_off", "vdd", "vdd", "vdd", "unit driver, held low"))
    listing.append(("MDNDUM", unit_n, "dum_off", "vdd", "vss", "vss", "unit driver, held low"))

    # Complementary units, source and drain both on the latch node. The 2^k
    # units of bit k are one device of 2^k unit widths: the kit scales the
    # mismatch draw with the area, so it matches 2^k separate units, and the
    # simulation carries 17 devices instead of 513.
    for bit in reversed(range(BITS)):
        weight = 2 ** bit
        group = dict(UNIT, w=round(UNIT["w"] * weight, 2), nf=max(1, weight // UNITS_PER_FINGER))
        reason = f"{weight} units as one device"
        listing.append((f"MP{bit}", group, "lat_p", f"t{bit}_on", "lat_p", "vss", reason))
        listing.append((f"MN{bit}", group, "lat_n", f"t{bit}_b", "lat_n", "vss", reason))

    # fixed units balance code 128
    listing.append(("MFIX", UNIT, "lat_n", "fix_on", "lat_n", "vss",
                    "always on, balances code 128"))
    listing.append(("MDUM", UNIT, "lat_p", "dum_off", "lat_p", "vss",
                    "always off, matches the junctions of MFIX"))
    return listing

def schematic():
    flat = [(name, size["model"], size["w"], size["l"], size.get("nf", 1), d, g, s, b, reason)
            for name, size, d, g, s, b, reason in devices()]
    loads = [] if DRAWN else [("lat_p", BUS_WIRE_FF), ("lat_n", BUS_WIRE_FF)]
    return xschem_writer.schematic("trim_array.py", PORTS, flat, columns=32, pitch=300, wires=loads)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else \
        Path(__file__).with_name("trim_array.sch")
    target.write_text(schematic())
