# ------------------------------------------------------------------------------
# test_array_figures.py  Tests of the array figures
# ------------------------------------------------------------------------------

import pytest

from adcmeas import array_figures as figures
from adcmeas.array_figures import (
    PORTS, FigureError, array_rows, budget_use, has_parasitics, mean_unit, read_printed,
    top_parasitic, unit_parasitic_ff, weight_errors, weight_sums, window_margin)

# Magic's ext2spice layout for one unit, typed out with round values
UNIT_EXTRACTION = """\
* SPICE3 file created from unit.ext - technology: sky130A

X0 unit/c1_a# unit/m3_b# sky130_fd_pr__cap_mim_m3_1 l=6 w=6
C0 unit/c1_a# unit/m3_b# 3.5f
C1 unit/m3_b# unit/c1_a# 0.00025p
C2 unit/c1_a# VSUBS 0.6f **FLOATING
C3 unit/m3_b# VSUBS 2.1f **FLOATING
"""


def rows_with(unit_ff, extra=None):
    """Top-plate rows of an ideal array of unit_ff, with some entries changed."""
    rows = {}
    for side, own in (("p", "bp"), ("n", "bn")):
        row = {port: 0.0 for port in PORTS if port != f"top_{side}"}
        for plate, weight in figures.WEIGHTS.items():
            row[f"{own}{plate}"] = weight * unit_ff
        row["ground"] = 0.0
        rows[side] = row
    for (side, port), value in (extra or {}).items():
        rows[side][port] = value
    return rows


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------
def test_printed_values_are_read():
    log = "noise line\nunit_ff = 7.5645e+01\n  cin_reset_ff = 31.3\n"
    assert read_printed(log, ("unit_ff", "cin_reset_ff")) == {
        "unit_ff": 75.645, "cin_reset_ff": 31.3}


def test_printed_value_missing_or_twice_fails():
    with pytest.raises(FigureError, match="not printed"):
        read_printed("unit_ff = 75\n", ("unit_ff", "cin_reset_ff"))
    with pytest.raises(FigureError, match="twice"):
        read_printed("unit_ff = 75\nunit_ff = 76\n", ("unit_ff",))


def test_garbled_printed_value_fails():
    with pytest.raises(FigureError):
        read_printed("unit_ff = nan\n", ("unit_ff",))
    with pytest.raises(FigureError):
        read_printed("unit_ff = 7.5.6\n", ("unit_ff",))


# ------------------------------------------------------------------------------
# Unit extraction
# ------------------------------------------------------------------------------
def test_unit_parasitic_sums_both_orders_and_scales():
    assert unit_parasitic_ff(UNIT_EXTRACTION) == pytest.approx(3.75)


def test_unit_parasitic_needs_exactly_one_device():
    with pytest.raises(FigureError, match="2 MIM devices"):
        unit_parasitic_ff(UNIT_EXTRACTION + "X1 a b sky130_fd_pr__cap_mim_m3_1 l=6 w=6\n")
    with pytest.raises(FigureError, match="0 MIM devices"):
        unit_parasitic_ff("C0 a b 3f\n")


def test_unit_parasitic_missing_or_garbled_fails():
    without = "\n".join(line for line in UNIT_EXTRACTION.splitlines()
                        if not line.startswith(("C0", "C1")))
    with pytest.raises(FigureError, match="no capacitance"):
        unit_parasitic_ff(without)
    with pytest.raises(FigureError, match="not a value"):
        unit_parasitic_ff(UNIT_EXTRACTION.replace("3.5f", "3.5q"))
    with pytest.raises(FigureError):
        unit_parasitic_ff("")


def test_parasitics_tell_extracted_from_schematic():
    schematic = ".subckt a top bottom\nxc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=6 l=6\n.ends\n"
    extracted = schematic.replace(".ends", "Cw0 top bottom 1e-15\n.ends")
    assert not has_parasitics(schematic)
    assert has_parasitics(extracted)


# ------------------------------------------------------------------------------
# Weight errors
# ------------------------------------------------------------------------------
def test_weight_error_known_answer_and_sign():
    rows = rows_with(80.0, {("p", "bp6"): 64 * 80.0 + 2.0, ("p", "bn6"): 0.5,
                            ("n", "bn0"): 80.0 - 0.75, ("n", "bp0"): 0.25})
    errors = weight_errors(rows["p"], rows["n"], 80.0)
    assert errors["p", 6] == pytest.approx(1.5)
    assert errors["n", 0] == pytest.approx(-1.0)
    assert errors["p", 0] == pytest.approx(0.0)
    assert errors["n", 6] == pytest.approx(0.0)


def test_weight_error_uses_a_given_unit():
    rows = rows_with(80.0)
    errors = weight_errors(rows["p"], rows["n"], 81.0)
    assert errors["p", 6] == pytest.approx(-64.0)
    assert errors["n", 3] == pytest.approx(-8.0)


def test_weight_error_against_the_mean_unit():
    # a wiring share of 0.5 fF on every unit is no weight error, while 1 fF
    # more on plate 5 alone is, less its own share of the raised mean
    rows = rows_with(80.5)
    errors = weight_errors(rows["p"], rows["n"])
    assert all(value == pytest.approx(0.0) for value in errors.values())
    assert mean_unit(rows["p"], "p") == pytest.approx(80.5)

    rows = rows_with(80.0, {("p", "bp5"): 32 * 80.0 + 1.0})
    errors = weight_errors(rows["p"], rows["n"])
    assert errors["p", 5] == pytest.approx(1.0 - 32 / 127)
    assert errors["p", 6] == pytest.approx(-64 / 127)
    assert errors["n", 5] == pytest.approx(0.0)


def test_weight_sum_takes_the_worse_side_in_both_orders():
    for worse, better in (("p", "n"), ("n", "p")):
        errors = {(side, plate): 0.0 for side in "pn" for plate in figures.WEIGHTS}
        errors[worse, 5] = -3.0
        errors[worse, 1] = 0.5
        errors[better, 4] = 2.0
        sums, largest = weight_sums(errors)
        assert sums[worse] == pytest.approx(3.5)
        assert sums[better] == pytest.approx(2.0)
        assert largest == pytest.approx(3.5)


def test_budget_use_is_per_plate_in_both_orders():
    errors = {(side, plate): 0.0 for side in "pn" for plate in figures.WEIGHTS}
    errors["p", 6] = 1.5
    errors["n", 0] = -0.9
    assert budget_use(errors) == pytest.approx(0.9)
    errors["p", 6] = -1.9
    assert budget_use(errors) == pytest.approx(0.95)


# ------------------------------------------------------------------------------
# Top-plate parasitic and window
# ------------------------------------------------------------------------------
def test_top_parasitic_counts_only_nets_that_stay():
    rows = rows_with(80.0, {("p", "vssa"): 10.0, ("p", "vcm"): 20.0, ("p", "ground"): 5.0,
                            ("p", "top_n"): 2.0, ("p", "bn3"): 7.0})
    assert top_parasitic(rows["p"], "top_n", 40.0) == pytest.approx(77.0)


def test_window_margin_inside_and_outside_in_both_directions():
    assert window_margin(80.0, 80.0, 75.0) == pytest.approx(30.0)
    assert window_margin(60.0, 80.0, 75.0) == pytest.approx(10.0)
    assert window_margin(110.0, 80.0, 75.0) == pytest.approx(0.0)
    assert window_margin(45.0, 80.0, 75.0) == pytest.approx(-5.0)
    assert window_margin(120.0, 80.0, 75.0) == pytest.approx(-10.0)


# ------------------------------------------------------------------------------
# Array run
# ------------------------------------------------------------------------------
def array_log(ground_ff):
    lines = []
    for side in "pn":
        total = 0.0
        for port in PORTS:
            if port != f"top_{side}":
                value = 10.0 if port.startswith("b") else 1.0
                lines.append(f"{side}_{port} = {value}")
                total += value
        lines.append(f"{side}_top_{side} = {total + ground_ff}")
    return "\n".join(lines) + "\n"


def test_array_rows_put_the_rest_on_ground():
    rows = array_rows(array_log(33.0))
    assert rows["p"]["ground"] == pytest.approx(33.0)
    assert rows["n"]["bn6"] == pytest.approx(10.0)
    assert "top_p" not in rows["p"]


def test_array_rows_refuse_more_charge_than_in_all():
    with pytest.raises(FigureError, match="in all"):
        array_rows(array_log(-1.0))


def test_array_rows_refuse_a_truncated_log():
    log = array_log(0.0)
    with pytest.raises(FigureError, match="not printed"):
        array_rows(log[: len(log) // 2])


def test_broken_deck_fails(tmp_path):
    deck = "broken deck\nr1 a 0 1\nv1 a 0 1\n.control\nac lin 1 1 1\nprint nosuchvector\n.endc\n.end\n"
    with pytest.raises(FigureError, match="nosuchvector"):
        figures.run_ngspice(deck, tmp_path, "broken")


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert figures.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_bench_with_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main([]) == 1
    assert "no such file" in capsys.readouterr().err


def test_loads_take_neighbours_from_the_netlist_first(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sar_comparator inp inn clk outp outn vdda vssa\n.ends\n")
    deck = figures.loads_deck(tmp_path / "header.spice", netlist)
    assert f".include {netlist}" in deck
    assert "spice/sar_comparator.spice" not in deck
    assert "spice/sar_sample_switch.spice" in deck

    netlist.write_text("* no cells\n")
    deck = figures.loads_deck(tmp_path / "header.spice", netlist)
    assert "spice/sar_comparator.spice" in deck and "spice/sar_sample_switch.spice" in deck
