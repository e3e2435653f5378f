#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  Datasheet curves from bench runs
# ------------------------------------------------------------------------------
"""Draw the datasheet's curves as small PNGs from sign-off runs.

The curves are read from one signoff output folder (--run), such as that of
a whole sign-off, or from `signoff sim` runs that this script starts. The
model's agreement with the transistors is read from the table that
make model-compare writes.
"""

import argparse
import datetime
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adcmeas import BITS  # noqa: E402
from adcmeas.conversions import (SAMPLE, read_conversions, read_waves,  # noqa: E402
                                 crossings, level_at)
from adcmeas.linearity import code_density  # noqa: E402
from adcmeas.records import RecordError, check_codes  # noqa: E402
from adcmeas.spectrum import analyse  # noqa: E402

CONFIG = "signoff/sar_adc8.toml"
VCM = "v(xadc.xcore.vcm)"
SUPPLY_CURRENT = ("i(vsupply_a)", "i(vreference)")
CLOCK = "v(clk)"
POWERDOWN = "v(pd)"

SAMPLE_RATE = 1e6
WAKE_CONVERSIONS = 4
WAKE_TEMPERATURE = 0.0
VCM_TARGET_V = 0.6
VCM_WINDOW_V = 0.1
POWERDOWN_WINDOW_S = 2e-6
CURRENT_FLOOR_UA = 0.1

MODEL_CORNER = "slow"
MODEL_SINE_RECORD = "model_sine_codes.txt"
MODEL_RAMP_RECORD = "model_ramp_codes.txt"
AGREEMENT_TABLE = ROOT / "build" / "model_compare.txt"
AGREEMENT_COLUMNS = ("corner", "conversion", "transistor", "model")
AGREEMENT_CORNERS = ("typical", "slow", "fast")
AGREEMENT_CONVERSIONS = 16

# Largest distance between a figure taken from a record and the one that the
# bench printed with four significant digits
PRINTED_TOLERANCE = {"sndr_db": 0.01, "sfdr_db": 0.01, "inl_lsb": 1e-3, "dnl_lsb": 1e-3}

PARTS = ("wake", "powerdown", "spectrum", "linearity", "agreement")
FIGURE_SIZE = (6.4, 3.6)
DPI = 100
TRANSISTOR_VIEW = "schematic blocks with the extracted array (C only)"
MODEL_VIEW = "model, parameters from block runs of the schematic blocks with the extracted array"


class DatasheetError(RuntimeError):
    """A curve that cannot be drawn."""


@dataclass
class Run:
    folder: Path
    corner: str
    supply: float
    temperature: float
    log: Path
    name: str = ""

    def caption(self, view, bench):
        return (f"{view}; {bench} bench, {self.corner}, {self.supply:g} V, {self.temperature:g} C; "
                f"{self.name}, {self.shown_folder()}")

    def shown_folder(self):
        parts = self.folder.parts
        return "/".join(parts[parts.index("spec"):]) if "spec" in parts else str(shown(self.folder))


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def simulate(bench, corner, out, at=None):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out)]
    if at:
        command += ["--at", at]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise DatasheetError(f"signoff sim {bench} exited with {result.returncode}")


def local_run_name():
    """Commit and date of a run that this script starts in the checkout."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
        if result.returncode != 0:
            raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return f"signoff sim of {date} at commit {commit}" + (" with local changes" if changed else "")


def deck_value(deck_text, pattern, name):
    values = set(re.findall(pattern, deck_text, flags=re.MULTILINE))
    if len(values) != 1:
        raise DatasheetError(f"{name}: expected one value in the run's deck, found {sorted(values)}")
    return float(values.pop())


def first_file(folder, names):
    for name in names:
        if (folder / name).is_file():
            return folder / name
    raise DatasheetError(f"{folder}: none of {', '.join(names)}")


def read_run(folder):
    """Corner, supply and temperature of a deck bench (run.sp) or a command bench (header.spice)."""
    folder = Path(folder)
    text = first_file(folder, ("run.sp", "header.spice")).read_text()
    return Run(folder=folder, corner=folder.name.split("_")[0],
               supply=deck_value(text, r"^\.param vdd=([0-9.eE+-]+)\s*$", "vdd"),
               temperature=deck_value(text, r"^\.temp ([0-9.eE+-]+)\s*$", "temperature"),
               log=first_file(folder, ("run.log", "command.log")))


def find_run(out, bench, record, temperature=None):
    """The one run of `bench` under a signoff output that holds `record`, at `temperature` if given."""
    folders = sorted(path.parent for path in Path(out).glob(f"spec/{bench}/*/{record}"))
    runs = [read_run(folder) for folder in folders]
    if temperature is not None:
        runs = [run for run in runs if run.temperature == temperature]
    if len(runs) != 1:
        at = f" at {temperature:g} C" if temperature is not None else ""
        raise DatasheetError(f"{out}: expected one {bench} run{at} holding {record}, found {len(runs)}")
    return runs[0]


def log_figure(folder, name):
    log = first_file(Path(folder), ("run.log", "command.log"))
    values = re.findall(rf"^{re.escape(name)} = ([0-9.eE+-]+)\s*$", log.read_text(), flags=re.MULTILINE)
    if len(values) != 1:
        raise DatasheetError(f"{log}: expected one {name}, found {len(values)}")
    return float(values[0])


def bench_run(args, bench, record, corner, at=None, temperature=None):
    """The bench's run in --run, or a fresh one in build/signoff/datasheet.BENCH."""
    if args.run:
        out, name = args.run, args.run_name or f"run {shown(args.run)}"
    else:
        out, name = ROOT / "build" / "signoff" / f"datasheet.{bench}", local_run_name()
        simulate(bench, corner, out, at=at)
    run = find_run(out, bench, record, temperature=temperature)
    if run.corner != corner:
        raise DatasheetError(f"{run.folder}: {bench} ran at {run.corner}, the datasheet shows {corner}")
    run.name = name
    return run


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def wake_figures(waves, supply, release_s):
    """vcm and the first codes after pd falls at release_s."""
    conversions = read_conversions(waves, supply, WAKE_CONVERSIONS)
    first_edge = conversions.sample_s[0]
    if first_edge <= release_s:
        raise RecordError("the first sampling edge comes before the release")
    if release_s < waves["time"][0]:
        raise RecordError("the record starts after the release")
    return {
        "release_s": release_s,
        "first_sample_us": (first_edge - release_s) * 1e6,
        "vcm_release_v": level_at(waves, VCM, release_s),
        "vcm_first_sample_v": level_at(waves, VCM, first_edge),
        "sample_s": conversions.sample_s,
        "codes": conversions.code,
        "ideal": conversions.ideal,
    }


def plot_wake(waves, figures, caption, png):
    release = figures["release_s"]
    time_us = (waves["time"] - release) * 1e6
    edges_us = (figures["sample_s"] - release) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": (3, 2)})
    top.axhspan(VCM_TARGET_V - VCM_WINDOW_V, VCM_TARGET_V + VCM_WINDOW_V, color="0.9", lw=0)
    top.plot(time_us, waves[VCM], color="C0", lw=1.2, label="vcm")
    for edge in edges_us:
        top.axvline(edge, color="0.5", lw=0.6, ls=":")
    top.axvline(0.0, color="C3", lw=0.8)
    top.annotate(f"{figures['vcm_first_sample_v']:.3f} V", (edges_us[0], figures["vcm_first_sample_v"]),
                 xytext=(6, -14), textcoords="offset points", fontsize=8)
    top.text(time_us[-1], VCM_TARGET_V + VCM_WINDOW_V, "0.6 V +/- 0.1 V ", fontsize=7,
             ha="right", va="bottom", color="0.4")
    top.set_ylabel("vcm (V)")
    top.set_ylim(min(0.0, float(np.min(waves[VCM]))) - 0.05, 0.8)
    top.annotate("pd falls", (0.0, 0.7), xytext=(3, 0), textcoords="offset points", fontsize=8, color="C3")

    bottom.step(edges_us, figures["codes"], where="post", color="C1", marker="o", ms=3)
    for edge, code in zip(edges_us, figures["codes"]):
        bottom.annotate(str(code), (edge, code), xytext=(2, 4), textcoords="offset points", fontsize=8)
    bottom.axhline(figures["ideal"][0], color="0.5", lw=0.6, ls="--")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time after pd falls (us); dotted lines are sampling edges")
    bottom.set_ylim(min(figures["codes"].min(), figures["ideal"].min()) - 3,
                    max(figures["codes"].max(), figures["ideal"].max()) + 4)
    bottom.set_xlim(time_us[0], time_us[-1])
    save(figure, caption, png)


def wake_part(args):
    temperature = args.wake_temperature
    run = bench_run(args, "wake", "wake_waves.txt", "slow", at=f"temp={temperature:g}", temperature=temperature)
    waves = read_waves(run.folder / "wake_waves.txt", (VCM, SAMPLE, "v(valid)")
                       + tuple(f"v(dout{bit})" for bit in range(BITS))
                       + ("v(inp_source)", "v(inn_source)"))

    # The bench prints the delay of the first sampling edge after release, so
    # the release is taken from it rather than from a copy of the deck's timing.
    first_edge = crossings(waves["time"], waves[SAMPLE], 0.5 * run.supply, rising=False)
    if first_edge.size == 0:
        raise DatasheetError(f"{run.folder}: no sampling edge in the record")
    release = first_edge[0] - log_figure(run.folder, "first_sample_us") * 1e-6

    figures = wake_figures(waves, run.supply, release)
    plot_wake(waves, figures, run.caption(TRANSISTOR_VIEW, "wake"), args.out / "datasheet_wake.png")
    print(f"wake: first_sample_us = {figures['first_sample_us']:.4f}")
    print(f"wake: vcm_release_v = {figures['vcm_release_v']:.4f}")
    print(f"wake: vcm_first_sample_v = {figures['vcm_first_sample_v']:.4f}")
    print("wake: codes = " + " ".join(str(code) for code in figures["codes"]))


# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------
def supply_current_ua(waves):
    return -(waves[SUPPLY_CURRENT[0]] + waves[SUPPLY_CURRENT[1]]) * 1e6


def average(times, values, start, end):
    inside = (times > start) & (times < end)
    points = np.concatenate([[start], times[inside], [end]])
    levels = np.interp(points, times, values)
    return float(np.sum(0.5 * (levels[1:] + levels[:-1]) * np.diff(points)) / (end - start))


def powerdown_figures(waves, supply, window_s=POWERDOWN_WINDOW_S):
    """Average vdda and vref current over the record's last window, in uA."""
    times = waves["time"]
    end = times[-1]
    raised = crossings(times, waves[POWERDOWN], 0.5 * supply, rising=True)
    if raised.size != 1:
        raise RecordError(f"pd rises {raised.size} times, expected once")
    if end - raised[0] < window_s:
        raise RecordError("the record ends less than one window after pd rises")
    clock = crossings(times, waves[CLOCK], 0.5 * supply, rising=True)
    if clock.size == 0 or clock[-1] > end - window_s:
        raise RecordError("the clock still runs in the averaging window")
    current = supply_current_ua(waves)
    return {
        "pd_rise_s": float(raised[0]),
        "clock_stop_s": float(clock[-1]),
        "window_start_s": end - window_s,
        "current_ua": average(times, current, end - window_s, end),
        "vcm_end_v": float(waves[VCM][-1]),
    }


def plot_powerdown(waves, figures, caption, png):
    time_us = waves["time"] * 1e6
    current = supply_current_ua(waves)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": (3, 2)})
    top.axvspan(figures["window_start_s"] * 1e6, time_us[-1], color="0.9", lw=0)
    # Switching spikes that return charge to the supplies are drawn at the
    # axis floor, because a log axis has no room for them.
    top.plot(time_us, np.clip(current, CURRENT_FLOOR_UA, None), color="C0", lw=0.8)
    top.set_yscale("log")
    top.set_ylim(CURRENT_FLOOR_UA, 1e4)
    top.axhline(figures["current_ua"], color="C3", lw=0.8, ls="--")
    top.text(figures["window_start_s"] * 1e6, figures["current_ua"] * 3,
             f"{figures['current_ua']:.3f} uA average", fontsize=8, color="C3")
    top.set_ylabel("vdda + vref (uA)")

    bottom.plot(time_us, waves[VCM], color="C0", lw=1.0, label="vcm")
    bottom.plot(time_us, waves[POWERDOWN], color="C3", lw=0.8, label="pd")
    bottom.plot(time_us, waves[CLOCK], color="0.6", lw=0.4, label="clk")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us); shaded: averaging window")
    bottom.legend(loc="upper right", fontsize=7, ncol=3, frameon=False)
    bottom.set_xlim(time_us[0], time_us[-1])
    save(figure, caption, png)


def powerdown_part(args):
    run = bench_run(args, "powerdown", "powerdown_waves.txt", "fast")
    waves = read_waves(run.folder / "powerdown_waves.txt", SUPPLY_CURRENT + (VCM, CLOCK, POWERDOWN))
    figures = powerdown_figures(waves, run.supply)

    # The bench's own average must agree, or the record is not the run it judged.
    printed = log_figure(run.folder, "supply_current_ua")
    if abs(printed - figures["current_ua"]) > 0.01 * abs(printed) + 1e-3:
        raise DatasheetError(f"power-down current {figures['current_ua']:.4f} uA from the record, "
                             f"{printed:.4f} uA printed by the bench")

    plot_powerdown(waves, figures, run.caption(TRANSISTOR_VIEW, "powerdown"), args.out / "datasheet_powerdown.png")
    print(f"powerdown: supply_current_ua = {figures['current_ua']:.4f}")
    print(f"powerdown: vcm_end_v = {figures['vcm_end_v']:.4f}")


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
def read_codes(path, minimum=64):
    """One code a line, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        field = line.strip()
        if not re.fullmatch(r"[0-9]+", field):
            raise RecordError(f"{path}:{number}: not a code: {line!r}")
        values.append(int(field))
    if len(values) < minimum:
        raise RecordError(f"{path}: {len(values)} codes, at least {minimum} needed")
    return check_codes(values, BITS)


def read_agreement(path):
    """Model and transistor codes of the sine record, by corner and conversion."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != list(AGREEMENT_COLUMNS):
        raise RecordError(f"{path}: header is not {' '.join(AGREEMENT_COLUMNS)}")

    table = {corner: {} for corner in AGREEMENT_CORNERS}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(AGREEMENT_COLUMNS):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, expected {len(AGREEMENT_COLUMNS)}")
        corner, *numbers = fields
        if corner not in table:
            raise RecordError(f"{path}:{number}: unknown corner {corner}")
        if not all(re.fullmatch(r"[0-9]+", field) for field in numbers):
            raise RecordError(f"{path}:{number}: not whole numbers: {' '.join(numbers)}")
        conversion, transistor, model = (int(field) for field in numbers)
        if conversion in table[corner]:
            raise RecordError(f"{path}:{number}: conversion {conversion} repeated at {corner}")
        table[corner][conversion] = (transistor, model)

    codes = {}
    for corner, rows in table.items():
        if sorted(rows) != list(range(AGREEMENT_CONVERSIONS)):
            raise RecordError(f"{path}: {corner} does not hold conversions 0 to {AGREEMENT_CONVERSIONS - 1}")
        pairs = np.array([rows[index] for index in range(AGREEMENT_CONVERSIONS)])
        codes[corner] = (check_codes(pairs[:, 0], BITS), check_codes(pairs[:, 1], BITS))
    return codes


def worst_disagreement(codes):
    """Corner, conversion and signed model-minus-transistor code of the largest difference."""
    worst = None
    for corner, (transistor, model) in codes.items():
        difference = model - transistor
        index = int(np.argmax(np.abs(difference)))
        if worst is None or abs(difference[index]) > abs(worst[2]):
            worst = (corner, index, int(difference[index]))
    return worst


def corner_disagreement(codes):
    """Per corner, the number of conversions whose codes differ and the largest difference."""
    summary = {}
    for corner, (transistor, model) in codes.items():
        difference = np.abs(model - transistor)
        summary[corner] = (int(np.count_nonzero(difference)), int(difference.max()))
    return summary


def check_printed(run, figures):
    """A record must give the figures that its bench printed, or it is not the run that was judged."""
    for name, value in figures.items():
        printed = log_figure(run.folder, name)
        if abs(printed - value) > PRINTED_TOLERANCE[name]:
            raise DatasheetError(f"{run.folder}: {name} is {value:.4g} from the record, "
                                 f"{printed:.4g} as the bench printed it")


# ------------------------------------------------------------------------------
# Model curves
# ------------------------------------------------------------------------------
def spectrum_dbfs(codes):
    """Single-sided spectrum against a full-scale sine (2**(BITS-1) codes peak)."""
    codes = np.asarray(codes, dtype=float)
    magnitude = np.abs(np.fft.rfft(codes - codes.mean())) * 2 / codes.size
    magnitude[0] = 0.0
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude / 2 ** (BITS - 1))


def plot_spectrum(codes, caption, png):
    result = analyse(codes)
    level = spectrum_dbfs(codes)
    frequency_khz = np.arange(level.size) * SAMPLE_RATE / codes.size / 1e3
    signal_khz = frequency_khz[result.signal_bin]

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequency_khz[1:], np.maximum(level[1:], -140), color="C0", lw=0.7)
    axis.set_xlabel("frequency (kHz) at 1 MS/s")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, SAMPLE_RATE / 2e3)
    axis.text(0.02, 0.95, f"{signal_khz:.1f} kHz at {level[result.signal_bin]:.1f} dBFS\n"
              f"{codes.size} conversions, no window",
              transform=axis.transAxes, ha="left", va="top", fontsize=8)
    axis.text(0.98, 0.95, f"SNDR {result.sndr_db:.1f} dB\nSFDR {result.sfdr_db:.1f} dB\n"
              f"ENOB {result.enob:.2f} bit",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    save(figure, caption, png)
    return result


def plot_linearity(codes, caption, png, stimulus="ramp"):
    result = code_density(codes, BITS, stimulus=stimulus)
    inner = np.arange(1, 2 ** BITS - 1)
    hits = np.count_nonzero((codes > 0) & (codes < 2 ** BITS - 1)) / inner.size

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE)
    top.plot(inner, result.dnl, color="C0", lw=0.8, drawstyle="steps-mid")
    top.set_ylabel("DNL (LSB)")
    top.text(0.99, 0.9, f"worst {result.worst_dnl:.2f} LSB, {len(result.missing_codes)} missing codes",
             transform=top.transAxes, ha="right", va="top", fontsize=8)
    top.text(0.01, 0.9, f"{codes.size} conversions of a {stimulus}, {hits:.1f} a code",
             transform=top.transAxes, ha="left", va="top", fontsize=8)
    bottom.plot(inner, result.inl, color="C1", lw=0.8)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.text(0.99, 0.9, f"worst {result.worst_inl:.2f} LSB, end-point line", transform=bottom.transAxes,
                ha="right", va="top", fontsize=8)
    bottom.set_xlim(0, 2 ** BITS - 1)
    save(figure, caption, png)
    return result


def plot_agreement(codes, caption, png):
    conversions = np.arange(AGREEMENT_CONVERSIONS)
    summary = corner_disagreement(codes)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=FIGURE_SIZE,
                                         gridspec_kw={"height_ratios": (3, 2)})
    for offset, (corner, (transistor, model)) in zip((-0.2, 0.0, 0.2), codes.items()):
        colour = f"C{AGREEMENT_CORNERS.index(corner)}"
        top.plot(conversions, transistor, "o", color=colour, ms=4, mfc="none", label=f"{corner}, transistor")
        top.plot(conversions, model, "x", color=colour, ms=4, label=f"{corner}, model")
        differing, worst = summary[corner]
        bottom.plot(conversions + offset, model - transistor, "s", color=colour, ms=3,
                    label=f"{corner}: {differing} differ, worst {worst}")
    top.set_ylabel("code")
    top.legend(fontsize=6, ncol=3, frameon=False, loc="lower left")
    bottom.axhspan(-1, 1, color="0.9", lw=0)
    bottom.axhline(0, color="0.5", lw=0.5)
    bottom.set_ylim(-3.5, 2.5)
    bottom.set_ylabel("model - transistor")
    bottom.set_xlabel("conversion of the 437.5 kHz sine at -0.5 dBFS")
    bottom.set_xticks(conversions)
    bottom.legend(fontsize=6, ncol=3, frameon=False, loc="lower center")
    save(figure, caption, png)


def model_run(args):
    """The model_sine run at slow, found or started once for both model curves."""
    if args.model is None:
        args.model = bench_run(args, "model_sine", MODEL_SINE_RECORD, MODEL_CORNER)
    return args.model


def spectrum_part(args):
    run = model_run(args)
    codes = read_codes(run.folder / MODEL_SINE_RECORD)
    result = analyse(codes)
    check_printed(run, {"sndr_db": result.sndr_db, "sfdr_db": result.sfdr_db})
    plot_spectrum(codes, run.caption(MODEL_VIEW, "model_sine"), args.out / "datasheet_spectrum.png")
    print(f"spectrum: sndr_db = {result.sndr_db:.2f}, sfdr_db = {result.sfdr_db:.2f}, enob = {result.enob:.3f}")


def linearity_part(args):
    run = model_run(args)
    codes = read_codes(run.folder / MODEL_RAMP_RECORD)
    result = code_density(codes, BITS, stimulus="ramp")
    check_printed(run, {"inl_lsb": result.worst_inl, "dnl_lsb": result.worst_dnl})
    plot_linearity(codes, run.caption(MODEL_VIEW, "model_sine"), args.out / "datasheet_linearity.png")
    print(f"linearity: worst_dnl_lsb = {result.worst_dnl:.3f}, worst_inl_lsb = {result.worst_inl:.3f}")


def agreement_part(args):
    codes = read_agreement(args.agreement)
    name = args.agreement_name or "make model-compare"
    caption = (f"model against {TRANSISTOR_VIEW}; model_compare bench at "
               f"{', '.join(AGREEMENT_CORNERS)}; {name}, table {shown(args.agreement)}")
    plot_agreement(codes, caption, args.out / "datasheet_agreement.png")
    for corner, (differing, worst) in corner_disagreement(codes).items():
        print(f"agreement: {corner}: {differing} of {AGREEMENT_CONVERSIONS} conversions differ, worst {worst} LSB")
    corner, conversion, difference = worst_disagreement(codes)
    print(f"agreement: worst {difference:+d} LSB at {corner}, conversion {conversion}")


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def save(figure, caption, png):
    figure.text(0.01, 0.005, caption, fontsize=6, color="0.35", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png, dpi=DPI, metadata={"Software": "tools/plot_datasheet.py"}, pil_kwargs={"optimize": True})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=list(PARTS))
    parser.add_argument("--run", type=Path,
                        help="signoff output holding the wake, powerdown and model_sine runs "
                             "(default: run each bench into build/signoff/datasheet.BENCH)")
    parser.add_argument("--run-name", help="name of the --run run in the captions (default: its folder)")
    parser.add_argument("--wake-temperature", type=float, default=WAKE_TEMPERATURE)
    parser.add_argument("--agreement", type=Path, default=AGREEMENT_TABLE,
                        help="table of " + " ".join(AGREEMENT_COLUMNS))
    parser.add_argument("--agreement-name", help="name of the run that wrote the table")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    args.model = None

    parts = {"wake": wake_part, "powerdown": powerdown_part, "spectrum": spectrum_part,
             "linearity": linearity_part, "agreement": agreement_part}
    failed = []
    for name in args.parts:
        try:
            parts[name](args)
        except (DatasheetError, RecordError, OSError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print("not drawn: " + " ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
