# ------------------------------------------------------------------------------
# drawn_block.py  Block decks on one drawn block and schematic neighbours
# ------------------------------------------------------------------------------
"""Run a block deck on the drawn block, its neighbours kept as schematics.

Runs as a command bench: $SIGNOFF_NETLIST holds the drawn block as
extracted, $SIGNOFF_HEADER the corner, and every deck is written under
$SIGNOFF_DIR. The neighbours that the deck instantiates come from their
schematic files, so only the drawn block counts as the bench's cell. A
comparison runs the deck once more with the block's schematic in place of
the drawn block, and prints the difference, drawn less schematic.
"""

import argparse
import os
import sys
from pathlib import Path

from .spice_run import FigureError, read_printed, run_ngspice
from .model import ModelError
from .model_blocks import ROOT, SPICEINIT, plain_deck


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise FigureError(f"{name} is not set")
    path = Path(value)
    if not path.exists():
        raise FigureError(f"{path}: no such file")
    return path


def project_path(text):
    path = Path(text)
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    return path


def assemble(deck, header, netlist, neighbours):
    """The deck around the corner, the block and its neighbours' schematics."""
    try:
        text = plain_deck(deck, header, netlist)
    except ModelError as error:
        raise FigureError(str(error)) from None
    title, rest = text.split("\n", 1)
    includes = [f".include {path}" for path in neighbours]
    return "\n".join([title, *includes, rest])


def run(deck, header, netlist, neighbours, folder, name, figures):
    """The figures printed by one run, each exactly once."""
    log = run_ngspice(assemble(deck, header, netlist, neighbours), folder, name, SPICEINIT)
    return read_printed(log, figures)


def compare(drawn, schematic):
    """The four printed figures from the two runs' values."""
    difference = drawn - schematic
    return {"drawn": drawn, "schematic": schematic,
            "difference": difference, "mismatch": abs(difference)}


def measure(args):
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    folder = environment_path("SIGNOFF_DIR") / "drawn_block"
    deck = project_path(args.deck)
    neighbours = [project_path(path) for path in args.neighbours]

    if args.mode == "run":
        return run(deck, header, netlist, neighbours, folder, "drawn", args.figures)

    figure = args.figure
    schematic = project_path(args.schematic)
    drawn_value = run(deck, header, netlist, neighbours, folder, "drawn", (figure,))[figure]
    schematic_value = run(deck, header, schematic, neighbours, folder, "schematic",
                          (figure,))[figure]
    return {f"{key}_{figure}": value
            for key, value in compare(drawn_value, schematic_value).items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    modes = parser.add_subparsers(dest="mode", required=True)
    single = modes.add_parser("run", help="one run on the drawn block")
    single.add_argument("deck")
    single.add_argument("figures", nargs="+")
    double = modes.add_parser("compare", help="the drawn block against its schematic")
    double.add_argument("deck")
    double.add_argument("figure")
    double.add_argument("schematic")
    for mode in (single, double):
        mode.add_argument("--neighbours", nargs="+", default=[], metavar="SPICE",
                          help="schematic files of the other cells the deck instantiates")
    args = parser.parse_args(argv)
    try:
        figures = measure(args)
    except (FigureError, OSError) as error:
        print(f"drawn block: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
