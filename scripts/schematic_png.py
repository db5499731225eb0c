#!/usr/bin/env python3
# ==============================================================================
# schematic_png.py   small PNG of each analog schematic for the datasheet
# ==============================================================================

import argparse
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import zlib

CELLS = ["comparator", "gate_generator", "sample_driver", "bit_switch", "track_timing"]

PIXELS_PER_UNIT = 0.75
MAX_PIXELS = 2000
MAX_BYTES = 100_000
MARGIN = 20

# text metrics in xschem units, for size 1 in DejaVu Sans
TEXT_HEIGHT = 52.0
CHAR_WIDTH = 0.62
WIDE_CHAR_WIDTH = 0.84
LINE_PITCH = 1.25

EXPORT_TCL = """
set dark_colorscheme 0
set draw_grid 0
set light_colors [lreplace [lrepeat [llength $light_colors] #000000] 0 0 #ffffff]
xschem build_colors
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
lassign {%(text_box)s} tx1 ty1 tx2 ty2
set x1 [expr {min($x1, $tx1) - %(margin)g}]
set y1 [expr {min($y1, $ty1) - %(margin)g}]
set x2 [expr {max($x2, $tx2) + %(margin)g}]
set y2 [expr {max($y2, $ty2) + %(margin)g}]
set width [expr {min(%(max_pixels)d, int(%(scale)g * ($x2 - $x1)))}]
set height [expr {int($width * ($y2 - $y1) / ($x2 - $x1))}]
xschem print svg {%(svg)s} $width $height $x1 $y1 $x2 $y2
"""


# ------------------------------------------------------------------------------
# Free text extent
# ------------------------------------------------------------------------------

def text_objects(sch):
    """Yields (text, x, y, rot, flip, xscale, yscale) for every T line of a schematic."""
    content = open(sch).read()
    pos = 0
    while True:
        start = content.find("\nT {", pos)
        if start < 0:
            return
        index = start + 4
        depth, chars = 1, []
        while depth:
            ch = content[index]
            if ch == "\\":
                chars.append(content[index + 1])
                index += 2
                continue
            if ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
            if depth:
                chars.append(ch)
            index += 1
        fields = content[index:content.find("{", index)].split()
        x, y, rot, flip, xscale, yscale = (float(value) for value in fields[:6])
        yield "".join(chars), x, y, int(rot), int(flip), xscale, yscale
        pos = index


def text_box(sch):
    """Estimates the box around the schematic's free text, which xschem's selection box leaves out."""
    box = None
    for text, x, y, rot, flip, xscale, yscale in text_objects(sch):
        lines = text.split("\n")
        width = max(sum(WIDE_CHAR_WIDTH if ch in "=MWmw" else CHAR_WIDTH for ch in line) for line in lines)
        width *= TEXT_HEIGHT * xscale
        height = len(lines) * LINE_PITCH * TEXT_HEIGHT * yscale

        # Rotated or flipped text is boxed on every side of its origin, which only adds margin.
        if rot == 0 and flip == 0:
            this = (x, y, x + width, y + height)
        else:
            reach = max(width, height)
            this = (x - reach, y - reach, x + reach, y + reach)
        box = this if box is None else (min(box[0], this[0]), min(box[1], this[1]),
                                        max(box[2], this[2]), max(box[3], this[3]))
    return box


# ------------------------------------------------------------------------------
# PNG re-encoding
# ------------------------------------------------------------------------------

def read_png(path):
    """Returns width, height, channels and the unfiltered rows of an 8-bit PNG."""
    data = open(path, "rb").read()
    pos, compressed = 8, []
    while pos < len(data):
        length, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + length]
        if kind == b"IHDR":
            width, height, depth, color, _, _, interlace = struct.unpack(">IIBBBBB", body)
            if depth != 8 or interlace:
                raise SystemExit(f"{path}: expected an 8-bit PNG without interlacing")
        elif kind == b"IDAT":
            compressed.append(body)
        pos += 12 + length
    channels = {0: 1, 2: 3, 4: 2, 6: 4}[color]
    raw = zlib.decompress(b"".join(compressed))
    stride = width * channels
    rows, previous = [], bytearray(stride)
    for row in range(height):
        start = row * (stride + 1)
        kind = raw[start]
        line = bytearray(raw[start + 1:start + 1 + stride])
        if kind == 1:
            for i in range(channels, stride):
                line[i] = (line[i] + line[i - channels]) & 255
        elif kind == 2:
            for i in range(stride):
                line[i] = (line[i] + previous[i]) & 255
        elif kind == 3:
            for i in range(stride):
                left = line[i - channels] if i >= channels else 0
                line[i] = (line[i] + ((left + previous[i]) >> 1)) & 255
        elif kind == 4:
            for i in range(stride):
                a = line[i - channels] if i >= channels else 0
                b = previous[i]
                c = previous[i - channels] if i >= channels else 0
                p = a + b - c
                pa, pb, pc = abs(p - a), abs(p - b), abs(p - c)
                line[i] = (line[i] + (a if pa <= pb and pa <= pc else b if pb <= pc else c)) & 255
        rows.append(line)
        previous = line
    return width, height, channels, rows


def write_gray4(path, width, height, channels, rows):
    """Writes the rows as 4-bit grayscale, which keeps a line drawing small."""
    packed_rows = bytearray()
    for line in rows:
        if channels >= 3:
            gray = [(299 * r + 587 * g + 114 * b) // 1000
                    for r, g, b in zip(line[0::channels], line[1::channels], line[2::channels])]
        else:
            gray = line[0::channels]
        packed = bytearray((width + 1) // 2)
        for x, level in enumerate(gray):
            packed[x >> 1] |= (level >> 4) << (0 if x & 1 else 4)
        packed_rows += b"\x00" + packed

    def chunk(kind, body):
        return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))

    with open(path, "wb") as png:
        png.write(b"\x89PNG\r\n\x1a\n")
        png.write(chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 4, 0, 0, 0, 0)))
        png.write(chunk(b"IDAT", zlib.compress(bytes(packed_rows), 9)))
        png.write(chunk(b"IEND", b""))


# ------------------------------------------------------------------------------
# Export
# ------------------------------------------------------------------------------

def render(sch, png, work):
    """Exports the schematic as SVG through xschem and converts it; returns the PNG size in bytes."""
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/xschem/xschemrc")
    svg = os.path.join(work, "schematic.svg")
    raster = os.path.join(work, "schematic.png")
    box = text_box(sch) or (0, 0, 0, 0)
    max_pixels = MAX_PIXELS

    while True:
        script = os.path.join(work, "export.tcl")
        with open(script, "w") as tcl:
            tcl.write(EXPORT_TCL % {"text_box": " ".join(f"{value:g}" for value in box), "margin": MARGIN,
                                    "max_pixels": max_pixels, "scale": PIXELS_PER_UNIT, "svg": svg})
        if os.path.exists(svg):
            os.remove(svg)
        subprocess.run(["xschem", "--rcfile", rcfile, "-x", "-q", "--tcl", "set undo_type memory",
                        "--script", script, sch], stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL,
                       check=True)
        if not os.path.exists(svg):
            raise SystemExit(f"{sch}: xschem wrote no SVG")
        subprocess.run(["rsvg-convert", "--background-color", "white", "-o", raster, svg], check=True)
        write_gray4(png, *read_png(raster))

        # A crowded sheet can still be too large. Step its width down until it fits.
        size = os.path.getsize(png)
        if size <= MAX_BYTES or max_pixels < 800:
            return size
        max_pixels = int(0.85 * max_pixels)


def main():
    parser = argparse.ArgumentParser(description="write schematic PNGs of the analog cells")
    parser.add_argument("schematics", nargs="*", default=CELLS, help="cell names or .sch files")
    parser.add_argument("--out", default="doc/figures")
    args = parser.parse_args()

    for tool, package in (("xschem", "xschem"), ("rsvg-convert", "librsvg2-bin")):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} not found (install {package})")
    os.makedirs(os.path.join(os.environ.get("HOME", "/tmp"), ".xschem"), exist_ok=True)
    os.makedirs(args.out, exist_ok=True)

    for name in args.schematics:
        sch = name if name.endswith(".sch") else os.path.join("cells", name, f"{name}.sch")
        if not os.path.exists(sch):
            raise SystemExit(f"{sch}: no such schematic")
        cell = os.path.splitext(os.path.basename(sch))[0]
        png = os.path.join(args.out, f"schematic_{cell}.png")
        with tempfile.TemporaryDirectory() as work:
            size = render(os.path.abspath(sch), png, work)
        print(f"{png}: {size / 1000:.0f} kB")
        if size > MAX_BYTES:
            print(f"{png}: over {MAX_BYTES // 1000} kB", file=sys.stderr)


if __name__ == "__main__":
    main()
