# ------------------------------------------------------------------------------
# model.py  Runs of the real-number model of the converter
# ------------------------------------------------------------------------------
"""Parameters, stimuli and Icarus runs of model/sar_adc8_model.sv."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import FULL_SCALE_V
from .records import RecordError, check_codes, read_table

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "model" / "tb_sar_adc8_model.sv", ROOT / "model" / "sar_adc8_model.sv")
COSIM_WRAPPER = "sar_adc8_cosim.sv"
CODE_COLUMNS = ("sample_s", "input_v", "code", "residual_v")
PLATES = tuple(range(6, -1, -1))
MAX_PWL_POINTS = 4096


class ModelError(RuntimeError):
    """A model run or a parameter set that gives no codes."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
# Names as in the module, with a typical default where one makes sense
PARAMETERS = (
    ("VREF", 1.2), ("VCM", 0.6),
    *((f"CAP_P{plate}", None) for plate in PLATES),
    *((f"CAP_N{plate}", None) for plate in PLATES),
    ("PARASITIC_P", None), ("PARASITIC_N", None), ("COUPLING", None),
    ("OFFSET", None), ("NOISE", None), ("SEED", 1), ("DECISION_TIME", 4e-9),
    ("TAU0", None), ("TAU1", None), ("TAU2", None), ("TAU3", None), ("TAU4", None),
    ("TAU5", None), ("TAU6", None),
    ("DELAY", None), ("APERTURE0", None), ("APERTURE1", None), ("APERTURE2", None),
    ("INJECTION_P0", None), ("INJECTION_N0", None), ("INJECTION1", None),
    ("INJECTION2", None), ("INJECTION3", None), ("INJECTION4", None),
    ("TRACK_STEP", 1e-9), ("TEMPERATURE", None),
)
NAMES = tuple(name for name, _ in PARAMETERS)
DEFAULTS = {name: value for name, value in PARAMETERS if value is not None}
INTEGERS = {"SEED"}
POSITIVE = {"VREF", "TAU0", "TRACK_STEP", "TEMPERATURE",
            *(f"CAP_{side}{plate}" for side in "PN" for plate in PLATES)}
NOT_NEGATIVE = {"PARASITIC_P", "PARASITIC_N", "COUPLING", "NOISE", "DECISION_TIME", "DELAY"}

LINE = re.compile(r"^\s*([A-Z][A-Z0-9_]*)\s*=\s*(\S+)\s*$")


def check_parameters(parameters):
    """A complete parameter set with defaults filled in, or ModelError."""
    unknown = sorted(set(parameters) - set(NAMES))
    if unknown:
        raise ModelError("unknown model parameter " + " ".join(unknown))
    complete = dict(DEFAULTS)
    complete.update(parameters)
    missing = [name for name in NAMES if name not in complete]
    if missing:
        raise ModelError("model parameter not given: " + " ".join(missing))

    for name in NAMES:
        value = complete[name]
        if name in INTEGERS:
            if isinstance(value, bool) or int(value) != value:
                raise ModelError(f"{name} must be a whole number")
            complete[name] = int(value)
            continue
        value = float(value)
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        if name in POSITIVE and value <= 0:
            raise ModelError(f"{name} must be positive")
        if name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"{name} must not be negative")
        complete[name] = value
    if not 0 < complete["VCM"] < complete["VREF"]:
        raise ModelError("VCM must lie between 0 and VREF")
    return complete


def read_parameters(path):
    """Parameters written one a line as NAME = value."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise ModelError(f"{path}:{number}: not NAME = value")
        name, text = match.groups()
        if name in parameters:
            raise ModelError(f"{path}:{number}: {name} given twice")
        try:
            parameters[name] = int(text) if name in INTEGERS else float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {text} is not a number") from None
    return check_parameters(parameters)


def write_parameters(path, parameters):
    complete = check_parameters(parameters)
    width = max(len(name) for name in NAMES)
    lines = [f"{name:<{width}} = {complete[name]!r}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    return complete


def ideal_parameters(unit=80e-15, parasitic=80e-15):
    """An ideal binary array with a noiseless comparator and switch."""
    parameters = {"PARASITIC_P": parasitic, "PARASITIC_N": parasitic, "COUPLING": 0.0,
                  "OFFSET": 0.0, "NOISE": 0.0, "TAU0": 1e-9, "TAU1": 0.0, "TAU2": 0.0,
                  "TAU3": 0.0, "TAU4": 0.0, "TAU5": 0.0, "TAU6": 0.0, "DELAY": 0.0, "APERTURE0": 0.0,
                  "APERTURE1": 0.0, "APERTURE2": 0.0, "INJECTION_P0": 0.0,
                  "INJECTION_N0": 0.0, "INJECTION1": 0.0, "INJECTION2": 0.0,
                  "INJECTION3": 0.0, "INJECTION4": 0.0,
                  "TEMPERATURE": 1e-6}
    for side in "PN":
        for plate in PLATES:
            parameters[f"CAP_{side}{plate}"] = 2 ** plate * unit
    return check_parameters(parameters)


# ------------------------------------------------------------------------------
# Stimuli
# ------------------------------------------------------------------------------
@dataclass
class Sine:
    amplitude: float
    frequency: float
    phase: float = 0.0

    def text(self):
        return f"sine {float(self.amplitude)!r} {float(self.frequency)!r} {float(self.phase)!r}\n"

    def level(self, seconds):
        return self.amplitude * np.sin(2 * np.pi * self.frequency * np.asarray(seconds) + self.phase)


@dataclass
class Pwl:
    times: tuple
    levels: tuple

    def text(self):
        times = np.asarray(self.times, dtype=float)
        levels = np.asarray(self.levels, dtype=float)
        if times.shape != levels.shape or times.ndim != 1 or not 1 <= times.size <= MAX_PWL_POINTS:
            raise ModelError(f"a PWL stimulus needs 1 to {MAX_PWL_POINTS} points of time and level")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(levels))):
            raise ModelError("PWL stimulus holds a value that is not finite")
        if np.any(np.diff(times) <= 0):
            raise ModelError("PWL times must increase")
        rows = "".join(f"{float(time)!r} {float(level)!r}\n" for time, level in zip(times, levels))
        return f"pwl {times.size}\n{rows}"

    def level(self, seconds):
        return np.interp(seconds, self.times, self.levels)


def ramp(conversions, start_s, overrange=1.025):
    """A ramp across full scale and a little beyond, one conversion a microsecond."""
    span = overrange * FULL_SCALE_V / 2
    return Pwl((0.0, start_s, start_s + conversions * 1e-6),
               (-span, -span, span))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def rtl_sources(makefile=ROOT / "Makefile"):
    """The control RTL as the Makefile lists it for the build, less the cosim wrapper."""
    makefile = Path(makefile)
    if not makefile.is_file():
        raise ModelError(f"{makefile}: no such file")
    text = makefile.read_text().replace("\\\n", " ")
    found = re.findall(r"^RTL\s*:?=(.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{makefile}: expected one RTL variable, found {len(found)}")
    sources = [makefile.parent / name for name in found[0].split() if Path(name).name != COSIM_WRAPPER]
    if not sources:
        raise ModelError(f"{makefile}: RTL lists no control source")
    for source in sources:
        if not source.is_file():
            raise ModelError(f"{source}: no such RTL source")
    return sources


def parameter_include(parameters):
    complete = check_parameters(parameters)
    return ",\n".join(f"    .{name}({complete[name]!r})" for name in NAMES) + "\n"


@dataclass
class Record:
    sample_s: np.ndarray
    input_v: np.ndarray
    code: np.ndarray
    residual_v: np.ndarray


def run_model(folder, parameters, stimulus, conversions):
    """Compile and run the model on one stimulus; the codes in publishing order.

    With parameters None the module keeps its own defaults.
    """
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ModelError(f"{tool} is not installed")
    if int(conversions) != conversions or conversions < 1:
        raise ModelError("the conversion count must be a positive whole number")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("model_codes.txt", "model.vvp"):
        (folder / stale).unlink(missing_ok=True)

    include = "" if parameters is None else parameter_include(parameters)
    (folder / "model_parameters.svh").write_text(include)
    (folder / "stimulus.txt").write_text(stimulus.text() + f"conversions {int(conversions)}\n")

    sources = [str(path) for path in MODEL_SOURCES + tuple(rtl_sources())]
    compiled = subprocess.run(["iverilog", "-g2012", "-I", ".", "-o", "model.vvp"] + sources,
                              cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed; see {folder / 'iverilog.log'}")

    run = subprocess.run(["vvp", "-n", "model.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ModelError(f"the model run failed; see {folder / 'vvp.log'}")

    try:
        table = read_table(folder / "model_codes.txt", CODE_COLUMNS, rows=int(conversions))
        codes = check_codes(table["code"])
    except RecordError as error:
        raise ModelError(str(error)) from None
    return Record(sample_s=table["sample_s"], input_v=table["input_v"], code=codes,
                  residual_v=table["residual_v"])
