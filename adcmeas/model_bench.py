# ------------------------------------------------------------------------------
# model_bench.py  Command benches of the converter model
# ------------------------------------------------------------------------------
"""Model benches at one corner, each parameterised from its own block runs."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import FULL_SCALE_V
from .conversions import (COMPARATOR_CLOCK, DOUT, INPUTS, SAMPLE, TOP_PLATES, VALID, measure,
                          read_conversions, read_waves, residual_error, residual_errors)
from .linearity import code_density
from .model import ModelError, Pwl, Sine, ramp, run_model, write_parameters
from .model_blocks import block_parameters, environment_path, plain_deck, run_spice
from .records import RecordError
from .sinefit import fit_sine
from .spectrum import analyse

ROOT        = Path(__file__).resolve().parent.parent
LEVELS_DECK = ROOT / "benches" / "levels.spice"
SINE_DECK   = ROOT / "benches" / "sine.spice"

# Spectrum, 1791 periods in 4096 conversions (437.3 kHz at 1 MS/s)
RECORD      = 4096
CYCLES      = 1791
AMPLITUDE_V = FULL_SCALE_V / 2 * 10 ** (-0.5 / 20)
PHASE       = 0.3

# Code density, a ramp over 8192 conversions across 1.025 full scales
RAMP         = 8192
RAMP_START_S = 2.5e-6

# Transistor sine deck, 16 conversions of 437.5 kHz at -0.5 dBFS
DECK_SINE_HZ     = 437.5e3
DECK_CONVERSIONS = 16
SAMPLING_SKEW_S  = 5e-9
COMPARE_COLUMNS  = ("corner", "conversion", "transistor", "model")
BEND_V_PER_S     = 1.0


# ------------------------------------------------------------------------------
# Shared steps
# ------------------------------------------------------------------------------
def out_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def supply():
    if "SIGNOFF_VDD" not in os.environ:
        raise ModelError("SIGNOFF_VDD is not set")
    return float(os.environ["SIGNOFF_VDD"])


def model_parameters(folder):
    """Block runs at the corner, and the parameter file that they give."""
    blocks = block_parameters(folder / "blocks")
    write_parameters(folder / "model_parameters.txt", blocks.parameters)
    return blocks


def run_deck(deck, folder, name):
    """A transistor deck of the project at the corner, as signoff assembles it."""
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    run_spice(plain_deck(deck, header, netlist), folder, name)


def stimulus_from_waves(waves):
    """The applied differential input as a PWL through the record's corners."""
    time = waves["time"]
    level = waves[INPUTS[0]] - waves[INPUTS[1]]
    slope = np.diff(level) / np.diff(time)

    # A slope that changes by more than the record's rounding marks a corner
    change = np.abs(np.diff(slope))
    bends = np.flatnonzero(change > 1e-3 * (np.abs(slope[1:]) + np.abs(slope[:-1])) + BEND_V_PER_S)
    index = np.unique(np.concatenate([[0], bends + 1, [time.size - 1]]))
    return Pwl(tuple(time[index]), tuple(level[index]))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def print_codes(label, times, inputs, codes, others=None):
    for index, (time, volts, code) in enumerate(zip(times, inputs, codes)):
        other = "" if others is None else f", transistors {others[index]:3d}"
        print(f"{label} at {time * 1e6:8.4f} us: input {volts:+.5f} V, code {code:3d}{other}")


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def bench_sine(folder):
    blocks = model_parameters(folder)
    parameters = blocks.parameters

    sine = Sine(AMPLITUDE_V, CYCLES / RECORD * 1e6, PHASE)
    record = run_model(folder / "sine", parameters, sine, RECORD)
    if not np.allclose(np.diff(record.sample_s), 1e-6, rtol=0, atol=1e-12):
        raise ModelError("model samples are not evenly spaced at 1 us")
    spectrum = analyse(record.code, signal_bin=CYCLES)

    density = run_model(folder / "ramp", parameters, ramp(RAMP, RAMP_START_S), RAMP)
    linearity = code_density(density.code, stimulus="ramp")

    # one code a line, for the datasheet's curves
    for name, codes in (("model_sine_codes.txt", record.code), ("model_ramp_codes.txt", density.code)):
        (folder / name).write_text("".join(f"{code:d}\n" for code in codes))

    figures = {
        "sndr_db": spectrum.sndr_db,
        "sfdr_db": spectrum.sfdr_db,
        "enob_bits": spectrum.enob,
        "inl_lsb": linearity.worst_inl,
        "dnl_lsb": linearity.worst_dnl,
        "missing_codes": len(linearity.missing_codes),
        "conversions_sine": RECORD,
        "conversions_ramp": RAMP,
    }
    figures.update(blocks.figures)
    print_figures(figures)


def bench_levels(folder):
    run_deck(LEVELS_DECK, folder / "levels", "levels")
    figures, transistors = measure("levels", folder / "levels", supply())
    print_codes("conversion", transistors.sample_s, transistors.input_v, transistors.code)
    print_figures(figures)

    # Each block run draws its own mismatch, not that of the converter's
    # devices, so a mismatch sample gets no model
    if mismatch_sample(environment_path("SIGNOFF_HEADER")):
        print("model not run: a mismatch sample's block runs would not hold the converter's draw")
        return

    blocks = model_parameters(folder)
    waves = read_waves(folder / "levels" / "levels_waves.txt", INPUTS)
    record = run_model(folder / "model", blocks.parameters, stimulus_from_waves(waves),
                       transistors.code.size)
    compare_instants(record.sample_s, transistors.sample_s)
    print_codes("model", record.sample_s, record.input_v, record.code, transistors.code)

    # residuals before the LSB decision, each against an ideal array
    plates = read_waves(folder / "levels" / "levels_waves.txt", (COMPARATOR_CLOCK,) + TOP_PLATES)
    transistor_error = residual_errors(transistors, plates, supply())
    model_error = residual_error(record.input_v, record.code, record.residual_v)
    for index, (model, transistor) in enumerate(zip(model_error, transistor_error)):
        print(f"residual error of level {index:2d}: model {model:+.3f} LSB, transistors {transistor:+.3f} LSB")

    model_figures = {
        "model_difference_lsb": int(np.max(np.abs(record.code - transistors.code))),
        "model_max_error_lsb": int(np.max(np.abs(record.code - transistors.ideal))),
        "model_residual_difference_lsb": float(np.max(np.abs(model_error - transistor_error))),
    }
    model_figures.update({f"model_{name}": value for name, value in blocks.figures.items()})
    print_figures(model_figures)


def bench_compare(folder):
    run_deck(SINE_DECK, folder / "sine", "sine")
    waves = read_waves(folder / "sine" / "sine_waves.txt", (SAMPLE, VALID) + INPUTS + DOUT)
    transistors = read_conversions(waves, supply(), DECK_CONVERSIONS)
    applied = fit_sine(transistors.sample_s, transistors.input_v, DECK_SINE_HZ)
    if applied.worst_residual > 1e-4:
        raise ModelError("the sine deck's input is not a sine at its frequency")

    blocks = model_parameters(folder)
    sine = Sine(applied.amplitude, DECK_SINE_HZ, applied.phase)
    record = run_model(folder / "model", blocks.parameters, sine, DECK_CONVERSIONS)
    compare_instants(record.sample_s, transistors.sample_s)

    difference = record.code - transistors.code
    table = [" ".join(COMPARE_COLUMNS)]
    corner = os.environ.get("SIGNOFF_CORNER", "none")
    for index, (code, model) in enumerate(zip(transistors.code, record.code)):
        table.append(f"{corner} {index} {code:d} {model:d}")
    (folder / "model_compare.txt").write_text("\n".join(table) + "\n")

    print_codes("model", record.sample_s, record.input_v, record.code, transistors.code)
    figures = {
        "compare_difference_lsb": int(np.max(np.abs(difference))),
        "compare_mean_difference_lsb": float(np.mean(difference)),
        "compare_rms_difference_lsb": float(np.sqrt(np.mean(difference ** 2.0))),
    }
    figures.update(blocks.figures)
    print_figures(figures)


def mismatch_sample(header):
    """True when the corner header switches device mismatch on."""
    found = re.findall(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", Path(header).read_text(),
                       re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ModelError(f"{header}: no MC_MM_SWITCH")
    return float(found[-1]) != 0


def compare_instants(model, transistors):
    """The model must sample where the transistor deck did, to within a few ns."""
    if model.size != transistors.size:
        raise ModelError(f"{model.size} model conversions against {transistors.size}")
    skew = np.max(np.abs(np.asarray(model) - np.asarray(transistors)))
    if skew > SAMPLING_SKEW_S:
        raise ModelError(f"model and transistors sample {skew * 1e9:.3g} ns apart")


def gather_tables(output, tables):
    """One table of the compare runs, each corner's rows under one header."""
    rows = []
    for path in tables:
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such table")
        lines = path.read_text().splitlines()
        if not lines or lines[0].split() != list(COMPARE_COLUMNS):
            raise ModelError(f"{path}: header is not {' '.join(COMPARE_COLUMNS)}")
        body = [line for line in lines[1:] if line.strip()]
        if len(body) != DECK_CONVERSIONS or any(len(line.split()) != len(COMPARE_COLUMNS) for line in body):
            raise ModelError(f"{path}: expected {DECK_CONVERSIONS} rows of {len(COMPARE_COLUMNS)} fields")
        rows += body
    if not rows:
        raise ModelError("no compare tables given")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join([" ".join(COMPARE_COLUMNS)] + rows) + "\n")


BENCHES = {"sine": bench_sine, "levels": bench_levels, "compare": bench_compare}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES) + ["table"])
    parser.add_argument("paths", nargs="*", help="table: the output, then each corner's table")
    args = parser.parse_args(argv)
    try:
        if args.bench == "table":
            if len(args.paths) < 2:
                raise ModelError("table needs an output and at least one corner's table")
            gather_tables(args.paths[0], args.paths[1:])
        else:
            BENCHES[args.bench](out_folder())
    except (ModelError, RecordError, OSError) as error:
        print(f"model {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
