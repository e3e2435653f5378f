# ------------------------------------------------------------------------------
# test_comparator_layout.py  Input-pair instances of the extracted comparator
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/sar_comparator.tcl"
EXTRACTED = ROOT / "build/extracted/sar_comparator.spice"
SCHEMATIC_WIDTH = 55.0


def drawn_fingers(script):
    """Fingers of xinp (A) and xinn (B) in the layout script's placement table."""
    match = re.search(r"^set pair_rows \{\n(.*?)\n\}", script, re.M | re.S)
    assert match, "no pair_rows table in the layout script"
    rows = match.group(1).split()
    return {"inp": sum(row.count("A") for row in rows),
            "inn": sum(row.count("B") for row in rows)}


def pair_instances(netlist):
    """Instances whose gate is inp or inn, each as (gate, parameters)."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or "fet" not in fields[5]:
            continue
        if fields[2] in ("inp", "inn"):
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            found.append((fields[2], parameters))
    return found


def check(netlist, expected):
    instances = pair_instances(netlist)
    for gate, parameters in instances:
        assert "m" not in parameters, f"an input finger on {gate} carries m={parameters['m']}"
    for net, count in expected.items():
        widths = [float(p["w"]) for gate, p in instances if gate == net]
        assert len(widths) == count, f"{len(widths)} instances on {net}, {count} fingers drawn"
        assert sum(widths) == pytest.approx(SCHEMATIC_WIDTH, rel=0.01), \
            f"the fingers on {net} add up to {sum(widths)} um"


# ------------------------------------------------------------------------------
# The extracted comparator
# ------------------------------------------------------------------------------
def test_extracted_pair_has_one_instance_a_finger():
    result = subprocess.run(["signoff", "extract", "signoff/sar_comparator.toml", "sar_comparator"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"signoff extract failed:\n{result.stdout}{result.stderr}"
    assert EXTRACTED.is_file(), f"signoff extract wrote no {EXTRACTED}"
    expected = drawn_fingers(SCRIPT.read_text())
    assert expected["inp"] == expected["inn"] > 1
    check(EXTRACTED.read_text(), expected)


# ------------------------------------------------------------------------------
# The check itself
# ------------------------------------------------------------------------------
NETLIST = """\
.subckt sar_comparator inp inn clk outp outn vdda vssa
X1 di_a inp tail vdda sky130_fd_pr__pfet_01v8 ad=0.9976 pd=7.17 as=0.9976 ps=7.17 w=27.5 l=0.2
X2 tail inp di_a vdda sky130_fd_pr__pfet_01v8 ad=0.9976 pd=7.17
+ as=0.9976 ps=7.17 w=27.5 l=0.2
X3 di_b inn tail vdda sky130_fd_pr__pfet_01v8 w=27.5 l=0.2
X4 tail inn di_b vdda sky130_fd_pr__pfet_01v8 w=27.5 l=0.2
X5 tail tail tail vdda sky130_fd_pr__pfet_01v8 w=6.88 l=0.2
X6 vssa clk_bar di_a vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C1 inp vssa 1.2f
.ends sar_comparator
"""


def test_check_passes_a_good_netlist():
    check(NETLIST, {"inp": 2, "inn": 2})


def test_check_rejects_a_multiplier():
    with pytest.raises(AssertionError, match="m=2"):
        check(NETLIST.replace("X3 di_b inn tail vdda sky130_fd_pr__pfet_01v8 w=27.5",
                              "X3 di_b inn tail vdda sky130_fd_pr__pfet_01v8 m=2 w=27.5"),
              {"inp": 2, "inn": 2})


def test_check_counts_fingers_per_input():
    with pytest.raises(AssertionError, match="3 instances on inp, 2 fingers drawn"):
        check(NETLIST.replace("X4 tail inn", "X4 tail inp"), {"inp": 2, "inn": 2})
    with pytest.raises(AssertionError, match="2 instances on inp, 3 fingers drawn"):
        check(NETLIST, {"inp": 3, "inn": 3})


def test_check_compares_total_width():
    with pytest.raises(AssertionError, match="add up to 110"):
        check(NETLIST.replace("w=27.5", "w=55"), {"inp": 2, "inn": 2})


def test_placement_table_is_read():
    script = "set pair_rows {\n    dAABBBBAAd\n    dBBAAAABBd\n}\n"
    assert drawn_fingers(script) == {"inp": 8, "inn": 8}
    with pytest.raises(AssertionError, match="no pair_rows table"):
        drawn_fingers("set rows {}\n")
