"""A PNG of one xschem cell for the datasheet, through xschem's SVG export, rsvg-convert and ImageMagick."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

# pixels per xschem unit, the same for every cell so that text comes out at one size
SCALE = 0.65
MARGIN = 250
COLOURS = 16

# xschem starts dark; the light table is loaded before the export
LIGHT = (
    'set dark_colorscheme 0; set tctx::colors $light_colors; '
    'regsub -all {"} $tctx::colors {} svg_colors; regsub -all {#} $svg_colors {0x} svg_colors; '
    'xschem build_colors'
)


def extent(schematic):
    """Box around the wires, instance origins and texts, in xschem units."""
    xs, ys = [], []
    for line in schematic.read_text().splitlines():
        numbers = None
        if line.startswith("N "):
            numbers = line.split()[1:5]
        elif line.startswith("C {"):
            numbers = re.match(r"C \{[^}]*\} (\S+) (\S+)", line).groups()
        elif line.startswith("T {"):
            match = re.search(r"\} (\S+) (\S+) \d \d \S+ \S+ \{", line)
            numbers = match.groups() if match else None
        if numbers:
            values = [float(v) for v in numbers]
            xs += values[0::2]
            ys += values[1::2]
    if not xs:
        raise SystemExit(f"error: {schematic} holds nothing to draw")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def run(command):
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise SystemExit(f"error: {command[0]} exited {result.returncode}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("schematic", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    for tool in ("xschem", "rsvg-convert", "magick"):
        if shutil.which(tool) is None:
            raise SystemExit(f"error: {tool} is not installed")
    rcfile = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/xschem/xschemrc"
    if not rcfile.is_file():
        raise SystemExit(f"error: no xschemrc at {rcfile}")

    x1, y1, x2, y2 = extent(args.schematic)
    width, height = round((x2 - x1) * SCALE), round((y2 - y1) * SCALE)
    with tempfile.TemporaryDirectory() as folder:
        svg = Path(folder) / "cell.svg"
        raw = Path(folder) / "cell.png"
        export = f"{LIGHT}; xschem print svg {svg} {width} {height} {x1} {y1} {x2} {y2}"
        run(["xschem", "-q", "-x", "--rcfile", str(rcfile), "--command", export, str(args.schematic.resolve())])
        if not svg.is_file() or "<text" not in svg.read_text():
            raise SystemExit(f"error: xschem wrote no drawing of {args.schematic}")

        # the kit's strokes are hairlines at this scale
        svg.write_text(re.sub(r"stroke-width: [0-9.]+;", "stroke-width: 1.6;", svg.read_text()))
        run(["rsvg-convert", "--background-color", "white", "-o", str(raw), str(svg)])
        args.png.parent.mkdir(parents=True, exist_ok=True)
        run(["magick", str(raw), "-trim", "+repage", "-bordercolor", "white", "-border", "20",
             "-colors", str(COLOURS), "-strip", f"PNG8:{args.png}"])

    size = run(["magick", "identify", "-format", "%w %h", str(args.png)]).split()
    if min(int(v) for v in size) < 200:
        raise SystemExit(f"error: {args.png} is {'x'.join(size)} pixels, so the drawing is missing")
    print(f"{args.png}: {'x'.join(size)} pixels, {args.png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
