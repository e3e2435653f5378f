# ------------------------------------------------------------------------------
# spice_run.py  Batch ngspice runs and their printed figures
# ------------------------------------------------------------------------------
"""One ngspice deck a folder, and the "name = number" lines that it prints."""

import math
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

FAILED = re.compile(r"^\s*(error|fatal)|not available|no such vector|singular matrix"
                    r"|timestep too small|stepping failed|doanalyses", re.IGNORECASE)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset numdgt=10\n"


class FigureError(RuntimeError):
    """A run or a parse that gives no figure."""


def run_ngspice(deck, folder, name, init=SPICEINIT):
    """Run deck as folder/name.sp; its log, or FigureError on any failure."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode} on {path}")
    for line in log.splitlines():
        if FAILED.search(line):
            raise FigureError(f"{path}: {line.strip()}")
    return log


def read_printed(log, names):
    """Values printed as "name = number", each name exactly once."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FigureError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("not printed: " + " ".join(missing))
    for name, value in found.items():
        if not math.isfinite(value):
            raise FigureError(f"{name} is not finite")
    return found


def spice_value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = re.fullmatch(rf"({NUMBER})([afpnum]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise FigureError(f"not a value: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]
