# ------------------------------------------------------------------------------
# conftest.py  Import path and shared test records
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def write_wave_table(path, times, columns):
    """A wrdata table as ngspice writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    rows = [" time " + " ".join(names)]
    for index, time in enumerate(times):
        rows.append(f" {time:.8e} " + " ".join(f"{columns[name][index]:.6e}" for name in names))
    path.write_text("\n".join(rows) + "\n")
    return path
