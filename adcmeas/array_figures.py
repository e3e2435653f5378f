# ------------------------------------------------------------------------------
# array_figures.py  Weight, parasitic and coupling figures of the array
# ------------------------------------------------------------------------------
"""Print the array figures of the architecture, Section 7, at one corner.

Runs as a command bench: $SIGNOFF_NETLIST holds the array, $SIGNOFF_HEADER
the corner, and every deck and extraction is written under $SIGNOFF_DIR.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .spice_run import FigureError, read_printed, run_ngspice, spice_value

ROOT = Path(__file__).resolve().parent.parent

WEIGHTS = {6: 64, 5: 32, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
PLATE_BUDGET_FF = {6: 2.0, 5: 2.0, 4: 1.0, 3: 1.0, 2: 1.0, 1: 1.0, 0: 1.0}
TOP_WIRE_FF = 15.0
WINDOW = 0.4
FREQUENCY_HZ = 1e6

SIDES = ("p", "n")
BOTTOMS = tuple(f"b{side}{plate}" for side in SIDES for plate in WEIGHTS)
PORTS = ("top_p", "top_n") + BOTTOMS + ("vcm", "vssa")
FIXED = ("vssa", "vcm", "ground")
NEIGHBOURS = ("sar_comparator", "sar_sample_switch")
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def unit_parasitic_ff(text):
    """Capacitance between the two plates of the one MIM device in ext2spice output."""
    devices = []
    capacitors = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0][0].upper()
        if head == "X" and "sky130_fd_pr__cap_mim_m3_1" in fields:
            devices.append(fields)
        elif head == "C":
            if len(fields) < 4:
                raise FigureError(f"short capacitor line: {line}")
            capacitors.append((fields[1], fields[2], spice_value(fields[3])))
    if len(devices) != 1:
        raise FigureError(f"{len(devices)} MIM devices extracted, expected 1")

    plates = {devices[0][1], devices[0][2]}
    if len(plates) != 2:
        raise FigureError("the extracted MIM device has both plates on one net")
    between = [value for first, second, value in capacitors if {first, second} == plates]
    if not between:
        raise FigureError("no capacitance between the plates of the extracted unit")
    return 1e15 * sum(between)


def has_parasitics(netlist):
    """True for an extracted netlist, which holds capacitors besides the devices."""
    return any(line.split()[0][0].upper() == "C"
               for line in netlist.splitlines()
               if line.strip() and not line.lstrip().startswith(("*", "+", ".")))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def plate_weights(row, side):
    """Effective weight of each plate on one top plate, in fF.

    The partner plate moves the other way, so its coupling counts against.
    """
    own, other = ("bp", "bn") if side == "p" else ("bn", "bp")
    return {plate: row[f"{own}{plate}"] - row[f"{other}{plate}"] for plate in WEIGHTS}


def mean_unit(row, side):
    """The array's own unit: the plates' summed weight over their 127 units."""
    return sum(plate_weights(row, side).values()) / sum(WEIGHTS.values())


def weight_errors(row_p, row_n, unit_ff=None):
    """dC_k a side against n_k units, each side's mean unit unless one is given.

    Every unit inside the array carries some wiring to its own bottom plate
    that a unit extracted alone lacks. A share common to all units scales
    every weight alike and only sets the gain against C_p, so the errors are
    taken against the array's mean unit.
    """
    errors = {}
    for side, row in (("p", row_p), ("n", row_n)):
        unit = mean_unit(row, side) if unit_ff is None else unit_ff
        for plate, value in plate_weights(row, side).items():
            errors[side, plate] = value - WEIGHTS[plate] * unit
    return errors


def weight_sums(errors):
    """Sum of |dC_k| for each side, and the larger of the two."""
    sums = {side: sum(abs(errors[side, plate]) for plate in WEIGHTS) for side in SIDES}
    return sums, max(sums.values())


def budget_use(errors):
    """Largest |dC_k| as a fraction of that plate's own budget."""
    return max(abs(value) / PLATE_BUDGET_FF[plate] for (_, plate), value in errors.items())


def top_parasitic(row, other_top, loads_ff):
    """C_p of a top plate: the nets that do not move, plus the loads outside."""
    return sum(row[net] for net in FIXED) + row[other_top] + loads_ff


def window_margin(cp_ff, unit_eff_ff, unit_ff):
    """Distance of C_p inside C_u,eff +/- 0.4 C_u, negative outside."""
    return min(cp_ff - (unit_eff_ff - WINDOW * unit_ff),
               (unit_eff_ff + WINDOW * unit_ff) - cp_ff)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def extract_unit(folder):
    """c0 in fF, from one generator unit extracted alone by Magic."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FigureError("PDK_ROOT is not set")
    rcfile = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise FigureError(f"{rcfile}: no such file")

    # Magic extracts incrementally, so an old cell or .ext must not survive
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "unit.tcl").write_text(
        "load c0_unit -silent\n"
        "box 0 0 0 0\n"
        "magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w 6 l 6\n"
        "save c0_unit\n"
        "extract all\n"
        "ext2spice cthresh 0\n"
        "ext2spice -o c0_unit.spice\n"
        "quit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "unit.tcl"],
                            cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    netlist = folder / "c0_unit.spice"
    if result.returncode != 0 or not netlist.is_file():
        raise FigureError(f"Magic did not extract the unit; see {folder / 'magic.log'}")
    return unit_parasitic_ff(netlist.read_text())


def loads_deck(header, netlist):
    """Kit unit, comparator input in reset and open switch, each at 0.6 V.

    The comparator and switch come from the bench's netlist where it holds
    them, extracted where they are drawn, and from their schematics where
    the bench does not list them.
    """
    defined = set(SUBCIRCUIT.findall(Path(netlist).read_text()))
    includes = "\n".join([f".include {netlist}"]
                         + [f".include {ROOT / 'spice' / f'{cell}.spice'}"
                            for cell in NEIGHBOURS if cell not in defined])
    return f"""top-plate loads at one corner
.include {header}
{includes}

vsupply vdda 0 {{vdd}}

vunit unit 0 dc 0.6 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

vclock clock 0 0
vinp inp 0 dc 0.6 ac 1
vinn inn 0 dc 0.6
xcomparator inp inn clock outp outn vdda 0 sar_comparator
.nodeset v(outp)=0 v(outn)={{vdd}}

vsample sample 0 0
vin in 0 dc 0.6
vout out 0 dc 0.6 ac 1
xswitch in out sample vdda 0 sar_sample_switch

.control
ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
let scale = 1e15 / (2 * pi * {FREQUENCY_HZ:g})
let unit_ff = real(-imag(vunit#branch) * scale)
let cin_reset_ff = real(-imag(vinp#branch) * scale)
let switch_open_ff = real(-imag(vout#branch) * scale)
print unit_ff cin_reset_ff switch_open_ff
.endc
.end
"""


def array_deck(header, netlist):
    """Two copies of the array, one driven at each top plate, every port at AC ground."""
    lines = ["array capacitances at one corner",
             f".include {header}",
             f".include {netlist}",
             ""]
    for side in SIDES:
        driven = f"top_{side}"
        for port in PORTS:
            level = 0 if port == "vssa" else 0.6
            drive = 1 if port == driven else 0
            lines.append(f"v{side}_{port} {side}_{port} 0 dc {level} ac {drive}")
        lines.append(f"xarray_{side} " + " ".join(f"{side}_{port}" for port in PORTS) + " sar_cdac")
        lines.append("")

    lines += [".control",
              f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
              f"let scale = 1e15 / (2 * pi * {FREQUENCY_HZ:g})"]
    for side in SIDES:
        for port in PORTS:
            # charge into a held port is +C, into the driven one -C_total
            sign = -1 if port == f"top_{side}" else 1
            name = f"{side}_{port}"
            lines.append(f"let {name} = real({sign} * imag(v{name}#branch) * scale)")
            lines.append(f"print {name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_rows(log):
    """Capacitance of each top plate to every port and to ground."""
    names = [f"{side}_{port}" for side in SIDES for port in PORTS]
    values = read_printed(log, names)
    rows = {}
    for side in SIDES:
        top = f"top_{side}"
        row = {port: values[f"{side}_{port}"] for port in PORTS if port != top}

        # Charge that reaches no port flows to ground, which the extracted
        # netlist ties the substrate to. More charge to the ports than in all
        # means a broken run.
        total = values[f"{side}_{top}"]
        row["ground"] = total - sum(row.values())
        if row["ground"] < -1e-6 * total:
            raise FigureError(f"{top}: {total:.3f} fF in all, "
                              f"but {total - row['ground']:.3f} fF to the ports")
        rows[side] = row
    return rows


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FigureError(f"{name} is not set")
    return value


def measure():
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    folder = Path(environment("SIGNOFF_DIR")) / "array_figures"
    for path in (header, netlist):
        if not path.is_file():
            raise FigureError(f"{path}: no such file")

    c0 = extract_unit(folder / "unit")
    loads = read_printed(run_ngspice(loads_deck(header, netlist), folder, "loads"),
                         ("unit_ff", "cin_reset_ff", "switch_open_ff"))
    rows = array_rows(run_ngspice(array_deck(header, netlist), folder, "array"))

    # Magic counts the metal4 over each unit once more beside the device, so
    # a unit extracted alone is C_u + c0. A schematic has no such term.
    unit = loads["unit_ff"]
    unit_eff = unit + (c0 if has_parasitics(netlist.read_text()) else 0.0)
    mean = {side: mean_unit(rows[side], side) for side in SIDES}

    errors = weight_errors(rows["p"], rows["n"])
    sums, worst_sum = weight_sums(errors)
    outside = loads["cin_reset_ff"] + loads["switch_open_ff"] + TOP_WIRE_FF
    cp = {side: top_parasitic(rows[side], f"top_{other}", outside)
          for side, other in (("p", "n"), ("n", "p"))}

    figures = {"c0_ff": c0, "c_unit_ff": unit, "c_unit_eff_ff": unit_eff}
    for side in SIDES:
        figures[f"c_unit_mean_{side}_ff"] = mean[side]
    figures["unit_wiring_ff"] = max(mean.values()) - unit_eff
    for (side, plate), value in errors.items():
        figures[f"weight_error_{side}{plate}_ff"] = value
    figures["weight_error_sum_p_ff"] = sums["p"]
    figures["weight_error_sum_n_ff"] = sums["n"]
    figures["weight_error_sum_ff"] = worst_sum
    for plate in WEIGHTS:
        figures[f"weight_error_plate{plate}_ff"] = max(abs(errors[side, plate]) for side in SIDES)
    figures["weight_budget_use"] = budget_use(errors)
    figures["cin_reset_ff"] = loads["cin_reset_ff"]
    figures["switch_open_ff"] = loads["switch_open_ff"]
    figures["cp_p_ff"] = cp["p"]
    figures["cp_n_ff"] = cp["n"]
    figures["cp_margin_ff"] = min(window_margin(cp[side], mean[side], unit) for side in SIDES)
    figures["cp_margin_less_c0_ff"] = min(window_margin(cp[side], mean[side] - c0, unit)
                                          for side in SIDES)
    figures["substrate_p_ff"] = rows["p"]["ground"]
    figures["substrate_n_ff"] = rows["n"]["ground"]
    figures["coupling_ff"] = rows["p"]["top_n"]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        figures = measure()
    except (FigureError, OSError) as error:
        print(f"array figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
