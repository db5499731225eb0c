# ==============================================================================
# stress.py   oxide and conducting Vds margins of the switches
# ==============================================================================

import os

from isard import measure

# Devices with a terminal on a net of the signal path, a boosted node or a
# switch gate count toward the margin: the switches, their gate drivers and the
# comparator's input pair. The logic behind the drivers (buffers and delay
# chains) is reported apart.
SIGNAL_NETS = {
    "bit_switch":     ("bot", "vin", "vref", "vg", "ref_gate", "ground_gate"),
    "gate_generator": ("vin", "vg", "cap_top", "cap_bot", "gate_p", "boost_a", "boost_b", "pull_mid",
                       "pull_gate", "bottom_gate", "pump_a", "pump_b", "track_on", "slow_gate", "pass_on"),
    "sample_driver":  ("top", "vcm", "sgate"),
    "track_timing":   (),
}
TOP_PLATE_CELLS = ("comparator",)
TOP_PLATE_NETS = ("top", "vcm")   # nets of the core

# A device conducts while its gate is this far past the lower (NMOS) or upper
# (PMOS) end of its channel, below the threshold at every corner
CONDUCTING_V = 0.3

# The gate generator's pull-down cascode blocks the boosted gate with no
# current in it, so its off-state Vds is the one recorded exception; its
# oxide still counts.
VDS_EXEMPT = {("gate_generator", "xmcascode")}

GROUNDS = ("0", "gnd")


class Device:
    def __init__(self, label, polarity, gate, drain, source, vds_counted, signal):
        self.label = label
        self.signal = signal
        self.polarity = polarity
        self.gate = gate
        self.drain = drain
        self.source = source
        self.vds_counted = vds_counted


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Each subcircuit's ports and element lines (name, fields)."""
    found = {}
    current = None
    for line in logical_lines(text):
        fields = line.split()
        if fields[0] == ".subckt":
            if len(fields) < 2:
                raise measure.MeasureError(f"subcircuit without a name: {line}")
            current = fields[1]
            found[current] = {"ports": fields[2:], "elements": []}
        elif fields[0] == ".ends":
            current = None
        elif current is not None and not fields[0].startswith("."):
            found[current]["elements"].append(fields)
    return found


def positional(fields):
    """Node and model names of an element line, without its parameters."""
    return [field for field in fields[1:] if "=" not in field and not field.startswith("'")]


def transistors(cell):
    """(name, polarity, drain, gate, source) of each kit MOSFET of a cell."""
    found = []
    for fields in cell["elements"]:
        names = positional(fields)
        if len(names) < 5:
            continue
        model = names[4]
        if "fet_01v8" not in model:
            continue
        polarity = "n" if "__nfet" in model else "p" if "__pfet" in model else None
        if polarity is None:
            raise measure.MeasureError(f"unknown transistor model {model}")
        found.append((fields[0], polarity, names[0], names[1], names[2]))
    return found


def instances(cell, known):
    """(name, nodes, subcircuit) of each instance of a known subcircuit."""
    found = []
    for fields in cell["elements"]:
        if not fields[0].startswith("x"):
            continue
        names = positional(fields)
        if names and names[-1] in known:
            found.append((fields[0], names[:-1], names[-1]))
    return found


# ------------------------------------------------------------------------------
# Probe
# ------------------------------------------------------------------------------

class Probe:
    """The counted devices of one converter instance, with their nets as the
    simulator names them from the top of the deck."""

    def __init__(self, devices):
        if not devices:
            raise measure.MeasureError("no devices to probe")
        self.devices = devices

    @classmethod
    def from_text(cls, cells_text, core_text, path, top_subckt, top_nodes):
        """path is the core's instance path below the top (xadc.xcore), whose
        first instance places top_subckt with its ports on the top nets of
        top_nodes."""
        library = subcircuits(cells_text)
        library.update(subcircuits(core_text))
        if top_subckt not in library:
            raise measure.MeasureError(f"no subcircuit {top_subckt}")
        names = path.lower().split(".")
        frames = [dict(top_nodes)]
        prefix = f"{names[0]}."
        subckt = top_subckt
        for name in names[1:]:
            match = [entry for entry in instances(library[subckt], library) if entry[0] == name]
            if not match:
                raise measure.MeasureError(f"no instance {name} in {subckt}")
            _, nodes, subckt = match[0]
            frames.append(dict(zip(library[subckt]["ports"], [resolve(node, frames, prefix) for node in nodes])))
            prefix = f"{prefix}{name}."
        core = library[subckt]
        top_plate = [resolve(net, frames, prefix) for net in TOP_PLATE_NETS]
        devices = []
        for instance, nodes, cell_name in instances(core, library):
            if cell_name not in tuple(SIGNAL_NETS) + TOP_PLATE_CELLS:
                continue
            cell = library[cell_name]
            if len(nodes) != len(cell["ports"]):
                raise measure.MeasureError(f"{instance}: {len(nodes)} nodes for {len(cell['ports'])} ports")
            inner = dict(zip(cell["ports"], [resolve(node, frames, prefix) for node in nodes]))
            cell_prefix = f"{prefix}{instance}."
            for device, polarity, drain, gate, source in transistors(cell):
                nets = [inner[node] if node in inner else cell_prefix + node for node in (gate, drain, source)]
                if cell_name in TOP_PLATE_CELLS and nets[0] not in top_plate:
                    continue
                signal = cell_name in TOP_PLATE_CELLS or any(
                    node in SIGNAL_NETS[cell_name] for node in (gate, drain, source))
                devices.append(Device(f"{instance}.{device}", polarity, *nets, (cell_name, device) not in VDS_EXEMPT,
                                      signal))
        return cls(devices)

    @classmethod
    def from_cells(cls, root, path="xadc.xcore"):
        """The converter as benches/converter_fixture.spice places it."""
        folder = os.path.join(root, "build", "cells")
        try:
            cells_text = "\n".join(open(os.path.join(folder, name)).read()
                                   for name in sorted(os.listdir(folder)) if name.endswith(".spice"))
            core_text = open(os.path.join(root, "netlist", "isard_adc.spice")).read()
            fixture = open(os.path.join(root, "benches", "converter_fixture.spice")).read()
        except OSError as error:
            raise measure.MeasureError(f"cannot read the netlists: {error}") from error
        top = path.lower().split(".")[0]
        placed = [fields for fields in (line.split() for line in logical_lines(fixture)) if fields[0] == top]
        if len(placed) != 1:
            raise measure.MeasureError(f"no single instance {top} in the converter fixture")
        nodes = positional(placed[0])
        library = subcircuits(core_text)
        subckt = nodes[-1]
        if subckt not in library:
            raise measure.MeasureError(f"{top} places {subckt}, which the netlist lacks")
        return cls.from_text(cells_text, core_text, path, subckt, dict(zip(library[subckt]["ports"], nodes[:-1])))

    def nodes(self):
        found = []
        for device in self.devices:
            for node in (device.gate, device.drain, device.source):
                if node not in GROUNDS and node not in found:
                    found.append(node)
        return found

    def save_line(self):
        return ".save " + " ".join(f"v({node})" for node in self.nodes())

    def control_lines(self, start):
        """ngspice control lines that echo each device's largest oxide voltage
        and largest conducting Vds from start on."""
        lines = [f"let stress_window = time ge {start:.7e}"]

        def wave(node):
            return "0" if node in GROUNDS else f"v({node})"

        for index, device in enumerate(self.devices):
            gate, drain, source = wave(device.gate), wave(device.drain), wave(device.source)
            lines += [
                f"let stress_gd = abs({gate} - {drain})",
                f"let stress_gs = abs({gate} - {source})",
                "let stress_oxide = vecmax(stress_window * (stress_gd + stress_gs + abs(stress_gd - stress_gs)) / 2)",
                f"echo stress_{index}_oxide_v = $&stress_oxide",
            ]
            if device.vds_counted:
                if device.polarity == "n":
                    end = f"({drain} + {source} - abs({drain} - {source})) / 2"
                    drive = f"({gate} - {end})"
                else:
                    end = f"({drain} + {source} + abs({drain} - {source})) / 2"
                    drive = f"({end} - {gate})"
                lines += [
                    f"let stress_vds = vecmax(stress_window * (({drive}) gt {CONDUCTING_V}) * abs({drain} - {source}))",
                    f"echo stress_{index}_vds_v = $&stress_vds",
                ]
        return lines


# ------------------------------------------------------------------------------
# Margin
# ------------------------------------------------------------------------------

def resolve(node, frames, prefix):
    """A net of the innermost subcircuit as the simulator names it: a port
    takes the net it is connected to, anything else gets the instance path."""
    if node in GROUNDS:
        return "0"
    if frames and node in frames[-1]:
        return frames[-1][node]
    return prefix + node


def ranked(figures, vdd, probe, signal=True):
    """(margin, device, voltage kind) of every counted voltage of the signal
    path's devices (or of the others), worst first."""
    if not vdd > 0:
        raise measure.MeasureError(f"supply {vdd} V is not a supply")
    found = []
    for index, device in enumerate(probe.devices):
        kinds = ["oxide"] + (["vds"] if device.vds_counted else [])
        for kind in kinds:
            name = f"stress_{index}_{kind}_v"
            if name not in figures:
                raise measure.MeasureError(f"no {name} for {device.label}")
            volts = figures[name]
            if not 0 <= volts < 100:
                raise measure.MeasureError(f"{name} = {volts} V is not a device voltage")
            if device.signal == signal:
                found.append((vdd - volts, device.label, kind))
    if not found:
        raise measure.MeasureError("no device of that kind to judge")
    return sorted(found, key=lambda entry: entry[0])


def margin(figures, vdd, probe):
    """Smallest vdd - V over every oxide and conducting Vds of the signal
    path's devices: the margin, the device and which voltage it was."""
    return ranked(figures, vdd, probe)[0]
