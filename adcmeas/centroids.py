# ------------------------------------------------------------------------------
# centroids.py  Plate centroids of the drawn capacitor array
# ------------------------------------------------------------------------------
"""Plate centroids of the MIM array, from Magic's extraction of its GDS.

Each unit is assigned to a plate by the net of its bottom plate, so the
figures follow the drawn wiring, not the placement table of the layout script.
Given the netlist that sign-off extracted from the same layout, the units of
each plate are counted in both and must agree.
"""

import argparse
import os
import re
import shlex
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

MIM = "sky130_fd_pr__cap_mim_m3_1"
WEIGHTS = {6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
BOTTOM_NET = re.compile(r"b([pn])([0-6])$")
DUMMY_NET = "vssa"

# Keywords of a flat .ext file that the centroids do not need
PASSED_KEYWORDS = {
    "timestamp", "version", "tech", "style", "scale", "resistclasses",
    "parameters", "port", "node", "substrate", "equiv", "attr", "killnode",
}

EXTRACT_SCRIPT = """\
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
extract no all
extract all
quit -noprompt
"""


class ExtError(Exception):
    """The extraction is missing, unreadable or not an array of plates."""


@dataclass(frozen=True)
class Mim:
    x: float
    y: float
    width: int
    length: int
    top: str
    bottom: str


# ------------------------------------------------------------------------------
# Extraction file
# ------------------------------------------------------------------------------
def device_fields(line, number):
    """Model, lower-left corner, w, l and the remaining fields of a device line.

    The corner, w and l are in the file's own units.
    """
    try:
        tokens = shlex.split(line)
    except ValueError as error:
        raise ExtError(f"line {number}: {error}") from None
    if len(tokens) < 7:
        raise ExtError(f"line {number}: short device line: {line.strip()}")
    try:
        llx, lly = int(tokens[3]), int(tokens[4])
        int(tokens[5]), int(tokens[6])
    except ValueError:
        raise ExtError(f"line {number}: bad location: {line.strip()}") from None

    rest = tokens[7:]
    parameters = {}
    while rest and "=" in rest[0]:
        key, value = rest.pop(0).split("=", 1)
        parameters[key] = value
    if "w" not in parameters or "l" not in parameters:
        raise ExtError(f"line {number}: no w or l: {line.strip()}")
    try:
        width, length = int(parameters["w"]), int(parameters["l"])
    except ValueError:
        raise ExtError(f"line {number}: bad w or l: {line.strip()}") from None
    return tokens[1], tokens[2], llx, lly, width, length, rest


def parse_device(line, number):
    """One MIM device line: model, location box, w and l, substrate, top, bottom."""
    kind, model, llx, lly, width, length, rest = device_fields(line, number)
    if kind != "csubckt" or model != MIM:
        raise ExtError(f"line {number}: not a {MIM} device: {line.strip()}")
    # substrate, then name, length and attributes of each of the two terminals
    if len(rest) != 7:
        raise ExtError(f"line {number}: expected w, l, a substrate and two terminals: "
                       f"{line.strip()}")
    return Mim(llx + width / 2, lly + length / 2, width, length, rest[1], rest[4])


def parse_ext(text):
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        keyword = line.split(None, 1)[0]
        if keyword == "device":
            devices.append(parse_device(line, number))
        elif keyword not in PASSED_KEYWORDS:
            raise ExtError(f"line {number}: unexpected '{keyword}' in a flat MIM array")
    if not devices:
        raise ExtError("no device in the extraction")
    return devices


def extract(gds, cell, work):
    """Flatten and extract the array with Magic; returns the text of the .ext file."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtError(f"{gds}: no such layout")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ExtError("PDK_ROOT is not set")
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ext = work / f"{cell}_flat.ext"
    ext.unlink(missing_ok=True)
    script = work / "centroids.tcl"
    script.write_text(EXTRACT_SCRIPT.format(gds=gds, cell=cell))
    command = ["magic", "-dnull", "-noconsole", "-rcfile",
               f"{pdk}/sky130A/libs.tech/magic/sky130A.magicrc", script.name]
    log = work / "centroids.log"
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0 or not ext.is_file():
        raise ExtError(f"Magic wrote no {ext.name} (exit {status}); see {log}")
    return ext.read_text()


def netlist_units(text):
    """Units of a SPICE netlist as a count of (top, bottom) net pairs.

    Only the most common MIM size counts, as in measure().
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx" or MIM not in fields:
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        if fields.index(MIM) != 3 or "w" not in parameters or "l" not in parameters:
            raise ExtError(f"netlist: unreadable MIM instance: {line.strip()}")
        devices.append((parameters["w"], parameters["l"], fields[1], fields[2]))
    if not devices:
        raise ExtError("netlist: no MIM instance")
    size = Counter(d[:2] for d in devices).most_common(1)[0][0]
    return Counter(d[2:] for d in devices if d[:2] == size)


def ext_units(devices):
    size = Counter((d.width, d.length) for d in devices).most_common(1)[0][0]
    return Counter((d.top, d.bottom) for d in devices if (d.width, d.length) == size)


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------
def grid_pitch(values):
    """Most common step between the distinct unit positions along one axis."""
    positions = sorted(set(values))
    steps = Counter(b - a for a, b in zip(positions, positions[1:]))
    if not steps:
        raise ExtError("units do not span a grid")
    pitch, count = steps.most_common(1)[0]
    if 2 * count < sum(steps.values()):
        raise ExtError(f"no regular pitch among the unit positions: {dict(steps)}")
    return pitch


def measure(devices):
    """Offset of every plate centroid from the grid centre, in pitches.

    The unit size is the most common MIM size, and a MIM of another size
    beside the grid is left out. The grid centre is the middle of
    the units' extent, dummy ring included. The dummies, units with both
    plates on vssa, are counted.
    """
    size = Counter((d.width, d.length) for d in devices).most_common(1)[0][0]
    units = [d for d in devices if (d.width, d.length) == size]
    xs = [d.x for d in units]
    ys = [d.y for d in units]
    pitch_x, pitch_y = grid_pitch(xs), grid_pitch(ys)
    centre_x = (min(xs) + max(xs)) / 2
    centre_y = (min(ys) + max(ys)) / 2

    plates = {}
    for d in units:
        match = BOTTOM_NET.match(d.bottom)
        if match:
            side, plate = match.group(1), int(match.group(2))
            if d.top != f"top_{side}":
                raise ExtError(f"unit of {d.bottom} at {d.x:g}, {d.y:g} has top plate {d.top}")
            plates.setdefault((side, plate), []).append(d)
        elif d.bottom != DUMMY_NET or d.top != DUMMY_NET:
            raise ExtError(f"unit at {d.x:g}, {d.y:g} joins {d.top} and {d.bottom}")

    figures = {}
    worst = None
    for side in "pn":
        for plate, weight in WEIGHTS.items():
            members = plates.get((side, plate), [])
            if len(members) != weight:
                raise ExtError(f"plate {side}{plate} has {len(members)} units, not {weight}")
            dx = (sum(d.x for d in members) / weight - centre_x) / pitch_x
            dy = (sum(d.y for d in members) / weight - centre_y) / pitch_y
            figures[f"{side}{plate}_dx_pitch"] = dx
            figures[f"{side}{plate}_dy_pitch"] = dy
            for offset in (dx, dy):
                if worst is None or abs(offset) > worst[0]:
                    worst = (abs(offset), f"{side}{plate}")
    figures["centroid_offset_pitch"] = worst[0]
    figures["dummy_units"] = sum(1 for d in units if d.bottom == DUMMY_NET)
    return figures, worst[1]


def layout_arguments(doc, cell):
    """Command line of a bench that reads a drawn cell through Magic."""
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default=cell)
    parser.add_argument("--work", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for Magic's files (default $SIGNOFF_DIR, else a temporary one)")
    parser.add_argument("--netlist", type=Path, default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the same layout (default $SIGNOFF_NETLIST)")
    return parser


def extract_layout(gds, cell, work=None):
    """The flat .ext text of a cell, extracted in work or a temporary folder."""
    if work:
        return extract(gds, cell, work)
    with tempfile.TemporaryDirectory() as folder:
        return extract(gds, cell, folder)


def main(argv=None):
    args = layout_arguments(__doc__, "sar_cdac").parse_args(argv)
    try:
        text = extract_layout(args.gds, args.cell, args.work)
        devices = parse_ext(text)
        figures, worst = measure(devices)
        if args.netlist:
            if not args.netlist.is_file():
                raise ExtError(f"{args.netlist}: no such netlist")
            if netlist_units(args.netlist.read_text()) != ext_units(devices):
                raise ExtError(f"the units of {args.netlist} differ from those of {args.gds}")
    except ExtError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"worst plate: {worst}")
    if not args.netlist:
        print("netlist comparison not run: no extracted netlist given")
    return 0


if __name__ == "__main__":
    sys.exit(main())
