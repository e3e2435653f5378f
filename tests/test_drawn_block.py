# ------------------------------------------------------------------------------
# test_drawn_block.py  Tests of the drawn block runs
# ------------------------------------------------------------------------------

import pytest

from adcmeas import drawn_block
from adcmeas.array_figures import read_printed

DECK = "tests/cases/drawn_block_deck.spice"
DRAWN = "tests/cases/drawn_block_drawn.spice"
SCHEMATIC = "tests/cases/drawn_block_schematic.spice"
BROKEN = "tests/cases/drawn_block_broken.spice"
LOAD = ["--neighbours", "tests/cases/drawn_block_load.spice"]
COMPARED = ("drawn_current_ua", "schematic_current_ua",
            "difference_current_ua", "mismatch_current_ua")


@pytest.fixture
def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def use(netlist):
        monkeypatch.setenv("SIGNOFF_NETLIST", str(drawn_block.ROOT / netlist))
    return use


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def test_compare_signs_the_difference_in_both_orders():
    assert drawn_block.compare(0.30, 0.10) == pytest.approx(
        {"drawn": 0.30, "schematic": 0.10, "difference": 0.20, "mismatch": 0.20})
    assert drawn_block.compare(0.10, 0.30) == pytest.approx(
        {"drawn": 0.10, "schematic": 0.30, "difference": -0.20, "mismatch": 0.20})


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def test_one_run_reads_the_drawn_block_and_its_neighbour(corner, capsys):
    corner(DRAWN)
    assert drawn_block.main(["run", DECK, "current_ua", "middle_v", *LOAD]) == 0
    figures = read_printed(capsys.readouterr().out, ("current_ua", "middle_v"))
    assert figures["current_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["middle_v"] == pytest.approx(0.9, rel=1e-3)


def test_compare_simulates_both_netlists(corner, capsys):
    corner(DRAWN)
    assert drawn_block.main(["compare", DECK, "current_ua", SCHEMATIC, *LOAD]) == 0
    figures = read_printed(capsys.readouterr().out, COMPARED)
    assert figures["drawn_current_ua"] == pytest.approx(0.5, rel=1e-3)
    assert figures["schematic_current_ua"] == pytest.approx(1 / 3, rel=1e-3)
    assert figures["difference_current_ua"] == pytest.approx(1 / 6, rel=1e-3)
    assert figures["mismatch_current_ua"] == pytest.approx(1 / 6, rel=1e-3)


def test_netlists_swapped_give_the_negative_difference(corner, capsys):
    corner(SCHEMATIC)
    assert drawn_block.main(["compare", DECK, "current_ua", DRAWN, *LOAD]) == 0
    figures = read_printed(capsys.readouterr().out, COMPARED)
    assert figures["difference_current_ua"] == pytest.approx(-1 / 6, rel=1e-3)
    assert figures["mismatch_current_ua"] == pytest.approx(1 / 6, rel=1e-3)


def test_a_missing_neighbour_fails(corner, capsys):
    corner(DRAWN)
    assert drawn_block.main(["run", DECK, "current_ua"]) == 1
    assert "drawn block" in capsys.readouterr().err


def test_a_figure_the_deck_does_not_print_fails(corner, capsys):
    corner(DRAWN)
    assert drawn_block.main(["run", DECK, "current_ua", "voltage_mv", *LOAD]) == 1
    assert "not printed: voltage_mv" in capsys.readouterr().err


def test_a_failing_simulation_fails(corner, capsys):
    corner(BROKEN)
    assert drawn_block.main(["compare", DECK, "current_ua", SCHEMATIC, *LOAD]) == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_a_missing_schematic_fails(corner, capsys):
    corner(DRAWN)
    assert drawn_block.main(["compare", DECK, "current_ua",
                             "tests/cases/no_such_cell.spice", *LOAD]) == 1
    assert "no such file" in capsys.readouterr().err


def test_a_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert drawn_block.main(["run", DECK, "current_ua", *LOAD]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
