# ------------------------------------------------------------------------------
# test_logic.py  Sequence test of the control logic in Icarus
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests/logic/tb_sar_control.sv", ROOT / "rtl/sar_clock_gate.sv", ROOT / "rtl/sar_control.sv"]


def test_control_sequence(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "tb"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in SOURCES],
                   check=True, capture_output=True, text=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^logic_failures = (\d+)$", run.stdout, re.MULTILINE)
    assert len(found) == 1, f"no failure count printed:\n{run.stdout[-2000:]}"
    assert int(found[0]) == 0, run.stdout[-4000:]
