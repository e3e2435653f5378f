# ------------------------------------------------------------------------------
# pair_centroids.py  Input-pair finger centroids of the drawn comparator
# ------------------------------------------------------------------------------
"""Finger centroids of the comparator's input pair, from Magic's extraction of its GDS.

Every device whose gate is inp or inn is a finger of xinp or xinn, assigned
by the net of its gate in the drawn wiring. Magic places each device at the
lower-left corner of its gate, so for fingers of one size the difference of
the mean corners is the difference of the centroids. Given the netlist that
sign-off extracted from the same layout, the fingers of each input are
counted in both and must agree.
"""

import sys
from collections import Counter
from dataclasses import dataclass

from adcmeas.centroids import ExtError, device_fields, extract_layout, layout_arguments

INPUTS = ("inp", "inn")

# Keywords of a flat .ext file that the centroids do not need
PASSED_KEYWORDS = {
    "timestamp", "version", "tech", "style", "resistclasses", "parameters",
    "port", "node", "substrate", "cap", "equiv", "attr", "killnode",
}


@dataclass(frozen=True)
class Finger:
    x: float
    y: float
    width: float
    length: float
    model: str
    gate: str


# ------------------------------------------------------------------------------
# Extraction file
# ------------------------------------------------------------------------------
def parse_scale(line, number):
    """Length of one .ext unit in um, from the third field of the scale line."""
    try:
        return int(line.split()[3]) * 1e-8
    except (IndexError, ValueError):
        raise ExtError(f"line {number}: bad scale line: {line.strip()}") from None


def parse_device(line, number, unit):
    """One device line: model, gate corner, w and l, substrate, then terminals."""
    _, model, llx, lly, width, length, rest = device_fields(line, number)
    if len(rest) < 3:
        raise ExtError(f"line {number}: expected w, l, a substrate and a gate: {line.strip()}")
    return Finger(llx * unit, lly * unit, width * unit, length * unit, model, rest[1])


def parse_ext(text):
    """Every input-pair finger of a flat .ext file."""
    unit = None
    devices = 0
    fingers = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        keyword = line.split(None, 1)[0]
        if keyword == "scale":
            unit = parse_scale(line, number)
        elif keyword == "device":
            if unit is None:
                raise ExtError(f"line {number}: device before the scale line")
            device = parse_device(line, number, unit)
            devices += 1
            if device.gate in INPUTS:
                fingers.append(device)
        elif keyword not in PASSED_KEYWORDS:
            raise ExtError(f"line {number}: unexpected '{keyword}' in a flat extraction")
    if not devices:
        raise ExtError("no device in the extraction")
    return fingers


def netlist_fingers(text):
    """Fingers of each input in a SPICE netlist, as a count of gate nets."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    counts = Counter()
    for line in lines:
        fields = line.split()
        if not fields or fields[0][0] not in "Xx":
            continue
        models = [k for k, field in enumerate(fields) if field.startswith("sky130_fd_pr__")]
        if not models:
            continue
        if "fet" not in fields[models[0]]:
            continue
        if models[0] != 5:
            raise ExtError(f"netlist: unreadable MOS instance: {line.strip()}")
        if fields[2] in INPUTS:
            counts[fields[2]] += 1
    if not counts:
        raise ExtError("netlist: no MOS instance with its gate on inp or inn")
    return counts


# ------------------------------------------------------------------------------
# Centroids
# ------------------------------------------------------------------------------
def measure(fingers):
    """Distance between the finger centroids of inp and inn in x and in y (um)."""
    groups = {net: [f for f in fingers if f.gate == net] for net in INPUTS}
    for net, members in groups.items():
        if not members:
            raise ExtError(f"no finger with its gate on {net}")
    if len(groups["inp"]) != len(groups["inn"]):
        raise ExtError(f"inp has {len(groups['inp'])} fingers and inn {len(groups['inn'])}")
    shapes = Counter((f.model, round(f.width, 4), round(f.length, 4)) for f in fingers)
    if len(shapes) != 1:
        raise ExtError(f"input fingers differ in model or size: {dict(shapes)}")

    centre = {}
    for net, members in groups.items():
        centre[net] = (sum(f.x for f in members) / len(members),
                       sum(f.y for f in members) / len(members))
    dx = centre["inp"][0] - centre["inn"][0]
    dy = centre["inp"][1] - centre["inn"][1]
    figures = {
        "fingers_inp": len(groups["inp"]),
        "fingers_inn": len(groups["inn"]),
        "pair_dx_um": dx,
        "pair_dy_um": dy,
        "pair_centroid_offset_um": max(abs(dx), abs(dy)),
    }
    return figures, "x" if abs(dx) >= abs(dy) else "y"


def main(argv=None):
    args = layout_arguments(__doc__, "sar_comparator").parse_args(argv)
    try:
        text = extract_layout(args.gds, args.cell, args.work)
        fingers = parse_ext(text)
        figures, axis = measure(fingers)
        if args.netlist:
            if not args.netlist.is_file():
                raise ExtError(f"{args.netlist}: no such netlist")
            counts = netlist_fingers(args.netlist.read_text())
            drawn = Counter(f.gate for f in fingers)
            if counts != drawn:
                raise ExtError(f"{args.netlist} has {dict(counts)} input fingers, "
                               f"{args.gds} {dict(drawn)}")
    except ExtError as error:
        print(f"pair_centroids: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4f}")
    print(f"worst axis: {axis}")
    if not args.netlist:
        print("netlist comparison not run: no extracted netlist given")
    return 0


if __name__ == "__main__":
    sys.exit(main())
