# =============================================================================
# schematic.py        xschem leaf schematics from device tables
# =============================================================================

import math
from collections import namedtuple
from pathlib import Path

COLUMN = 500
ROW    = 140
MARGIN = 100

# -----------------------------------------------------------------------------
# Kit symbols
# -----------------------------------------------------------------------------

# junction areas and perimeters, as in the kit symbol templates
MOS_JUNCTIONS = """\
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""


def mos_attributes(name, model, size):
    return (f"name={name}\nW={size['W']}\nL={size['L']}\nnf=1\nmult={size['mult']}\n"
            f"{MOS_JUNCTIONS}\nmodel={model}\nspiceprefix=X")


def resistor_attributes(name, model, size):
    return (f"name={name}\nW={size['W']}\nL={size['L']}\nmodel={model}\n"
            f"spiceprefix=X\nmult={size['mult']}")


def mim_attributes(name, model, size):
    return (f"name={name} model={model} W={size['W']} L={size['L']} "
            f"MF={size['MF']} spiceprefix=X")


def wire_load_attributes(name, model, size):
    return f"name={name}\nm=1\nvalue={size['value']}"


# pin offsets at rotation 0, in the order a device lists its nets; size
# fields with their defaults, None where the entry must give the value
Family = namedtuple("Family", "pins sizes attributes")

NMOS      = Family((("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)),
                   {"W": None, "L": None, "mult": "1"}, mos_attributes)
PMOS      = Family((("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)),
                   {"W": None, "L": None, "mult": "1"}, mos_attributes)
RESISTOR  = Family((("P", 0, -30), ("M", 0, 30), ("B", -20, 0)),
                   {"W": None, "L": None, "mult": "1"}, resistor_attributes)
FIELD_POLY = Family((("P", 0, -30), ("M", 0, 30)),
                    {"W": None, "L": None, "mult": "1"}, resistor_attributes)
MIM       = Family((("c0", 0, -30), ("c1", 0, 30)),
                   {"W": None, "L": None, "MF": "1"}, mim_attributes)
WIRE_LOAD = Family((("p", 0, -30), ("m", 0, 30)),
                   {"value": None}, wire_load_attributes)

KINDS = {
    "nfet_g5v0d10v5": ("sky130_fd_pr/nfet_g5v0d10v5.sym", NMOS),
    "pfet_g5v0d10v5": ("sky130_fd_pr/pfet_g5v0d10v5.sym", PMOS),
    "nfet_01v8":      ("sky130_fd_pr/nfet_01v8.sym",      NMOS),
    "pfet_01v8":      ("sky130_fd_pr/pfet_01v8.sym",      PMOS),
    "pfet_01v8_lvt":  ("sky130_fd_pr/pfet_01v8_lvt.sym",  PMOS),
    "res_high_po":    ("sky130_fd_pr/res_high_po.sym",    RESISTOR),
    "res_generic_po": ("sky130_fd_pr/res_generic_po.sym", FIELD_POLY),
    "cap_mim_m3_1":   ("sky130_fd_pr/cap_mim_m3_1.sym",   MIM),
    "capa":           ("devices/capa.sym",                WIRE_LOAD),
}

# -----------------------------------------------------------------------------
# Device entries
# -----------------------------------------------------------------------------

Device = namedtuple("Device", "name path attributes connections reason")


def parse_size(kind, name, text, defaults):
    size = dict(defaults)
    for field in text.split():
        key, equals, value = field.partition("=")
        if key not in defaults or not equals or not value:
            raise ValueError(f"{name}: bad size field '{field}' for {kind}")
        size[key] = value
    missing = [key for key, value in size.items() if value is None]
    if missing:
        raise ValueError(f"{name}: {kind} needs {' '.join(missing)}")
    return size


def device(entry):
    """Resolve (kind, name, nets, size, reason), nets in pin order and size as
    'W=.. L=.. mult=..'; an empty reason places no text."""
    kind, name, nets, size, reason = entry
    if kind not in KINDS:
        raise ValueError(f"{name}: unknown device kind '{kind}'")
    path, family = KINDS[kind]
    nets = nets.split()
    if len(nets) != len(family.pins):
        pins = " ".join(pin for pin, _, _ in family.pins)
        raise ValueError(f"{name}: {kind} takes nets {pins}, got '{' '.join(nets)}'")
    size = parse_size(kind, name, size, family.sizes)
    connections = [(dx, dy, net) for (_, dx, dy), net in zip(family.pins, nets)]
    return Device(name, path, family.attributes(name, kind, size), connections, reason)

# -----------------------------------------------------------------------------
# Schematic
# -----------------------------------------------------------------------------


class Schematic:
    """Title, ports in subcircuit order, then sections of devices."""

    def __init__(self, cell, description, script, ports):
        self.cell = cell
        self.description = description
        self.script = script
        self.ports = ports.split()
        self.sections = []
        self.names = set()

    def section(self, title, rows, entries, notes=()):
        """Devices in file order, placed down columns of the given height."""
        devices = [device(entry) for entry in entries]
        for item in devices:
            if item.name in self.names:
                raise ValueError(f"{self.cell}: device {item.name} appears twice")
            self.names.add(item.name)
        self.sections.append((title, rows, devices, notes))

    def text(self):
        widths = [MARGIN + COLUMN * math.ceil(len(devices) / rows)
                  for _, rows, devices, _ in self.sections]
        lines = ["v {xschem version=3.4.5 file_version=1.2}",
                 "G {}", "K {}", "V {}", "S {}", "E {}"]

        # title and ports
        lines.append(f"T {{{self.cell}  {self.description}}} 0 0 0 0 0.5 0.5 {{}}")
        lines.append(f"T {{typed out by {self.script}; edit the script, not this file}}"
                     f" 0 60 0 0 0.25 0.25 {{}}")
        lines.append(f"L 4 0 100 {max(widths)} 100 {{}}")
        for number, port in enumerate(self.ports, 1):
            x = MARGIN + 160 * (number - 1)
            lines.append(f"C {{devices/iopin.sym}} {x} 140 0 0 {{name=p{number} lab={port}}}")

        # sections
        top = 220
        labels = 0
        for (title, rows, devices, notes), width in zip(self.sections, widths):
            lines.append(f"T {{{title}}} 0 {top} 0 0 0.35 0.35 {{}}")
            lines.append(f"L 4 0 {top + 40} {width} {top + 40} {{}}")
            for index, note in enumerate(notes):
                lines.append(f"T {{{note}}} 0 {top + 50 + 20 * index} 0 0 0.2 0.2 {{}}")
            first_row = top + 120 + 20 * len(notes)

            for index, item in enumerate(devices):
                x = MARGIN + COLUMN * (index // rows)
                y = first_row + ROW * (index % rows)
                lines.append(f"C {{{item.path}}} {x} {y} 0 0 {{{item.attributes}}}")
                for dx, dy, net in item.connections:
                    labels += 1
                    flip = 0 if dx < 0 else 1
                    lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip}"
                                 f" {{name=l{labels} lab={net}}}")
                if item.reason:
                    lines.append(f"T {{{item.reason}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")

            top = first_row + ROW * (min(rows, len(devices)) - 1) + 120
        return "\n".join(lines) + "\n"

    def write(self, folder):
        Path(folder, self.cell + ".sch").write_text(self.text())
