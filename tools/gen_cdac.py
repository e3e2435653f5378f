#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_cdac.py  Writes the binary MIM array netlist
# ------------------------------------------------------------------------------
"""Write spice/sar_cdac.spice, one cap_mim_m3_1 instance a unit."""

import argparse
from pathlib import Path

WEIGHTS = (64, 32, 16, 8, 4, 2, 1)
UNIT_UM = 6.0
COLUMNS = 16
ROWS = 17


def unit(name, top, bottom):
    return (f"x{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 "
            f"w={UNIT_UM:g} l={UNIT_UM:g}")


def netlist():
    lines = [
        "* ------------------------------------------------------------------------------",
        "* sar_cdac.spice  Differential binary MIM array, generated",
        "* ------------------------------------------------------------------------------",
        "* Written by tools/gen_cdac.py; edit the generator, not this file.",
        "",
        ".subckt sar_cdac top_p top_n "
        + " ".join(f"bp{k}" for k in range(6, -1, -1)) + " "
        + " ".join(f"bn{k}" for k in range(6, -1, -1)) + " vcm vssa",
        "* vcm has no device in the array; the port keeps the converter's pin list.",
    ]

    used = 0
    for side, top in (("p", "top_p"), ("n", "top_n")):
        for bit, weight in zip(range(6, -1, -1), WEIGHTS):
            lines.append("")
            lines.append(f"* plate {side}{bit}, {weight} units")
            for index in range(weight):
                lines.append(unit(f"c{side}{bit}_{index}", top, f"b{side}{bit}"))
            used += weight

    # The rest of the grid (the middle row and four spares) and a one-unit
    # ring around it are dummies with both plates on vssa.
    ring = (COLUMNS + 2) * (ROWS + 2) - COLUMNS * ROWS
    inside = COLUMNS * ROWS - used
    if inside < 0:
        raise SystemExit(f"{used} units do not fit a {COLUMNS} x {ROWS} grid")
    lines.append("")
    lines.append(f"* dummies, {inside} in the grid and {ring} in the ring")
    for index in range(inside + ring):
        lines.append(unit(f"cd_{index}", "vssa", "vssa"))

    lines.append("")
    lines.append(".ends sar_cdac")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    args.output.write_text(netlist())


if __name__ == "__main__":
    main()
