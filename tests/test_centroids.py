# ------------------------------------------------------------------------------
# test_centroids.py  Tests of the array centroid measurement
# ------------------------------------------------------------------------------

import pytest

from adcmeas import centroids
from adcmeas.centroids import (MIM, ExtError, ext_units, extract, main, measure,
                               netlist_units, parse_ext)

# Plate of each grid cell, top row first, as in the layout script
PLACEMENT = """
5656565665656565
6364636446364636
5656565665656565
6461646226461646
5656565665656565
6364636446364636
5656565665656565
6462646dd6462646
ddddddd00ddddddd
6462646dd6462646
5656565665656565
6364636446364636
5656565665656565
6461646226461646
5656565665656565
6364636446364636
5656565665656565
""".split()

PITCH_X, PITCH_Y = 1800, 1508
HEADER = """\
timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
parameters sky130_fd_pr__cap_mim_m3_1 w=w l=l
port "top_p" 1 14386 26028 14706 26228 m5
node "bp6" 0 0 1 2 m2 0 0 0 0
substrate "None" 0
"""


def device(x, y, top, bottom, size=1200):
    return (f'device csubckt {MIM} {x} {y} {x + 1} {y + 1} w={size} l={size} '
            f'"None" "{top}" 4416 0 "{bottom}" 0 2012160,5704')


COLUMNS, ROWS, MIDDLE = 16, 17, 8


def grid(table):
    """Plate character of every cell, ring included, keyed by column and row."""
    cells = {}
    for c in range(-1, COLUMNS + 1):
        for r in range(-1, ROWS + 1):
            inside = 0 <= c < COLUMNS and 0 <= r < ROWS
            cells[c, r] = table[ROWS - 1 - r][c] if inside else "d"
    return cells


def side_of(c, r):
    if r == MIDDLE:
        return "p" if c < COLUMNS // 2 else "n"
    return "p" if (c < COLUMNS // 2) == (r < MIDDLE) else "n"


def ext_text(table, termination=False):
    lines = [HEADER]
    for (c, r), plate in grid(table).items():
        if plate == "d":
            top = bottom = "vssa"
        else:
            side = side_of(c, r)
            top, bottom = f"top_{side}", f"b{side}{plate}"
        lines.append(device(c * PITCH_X, r * PITCH_Y, top, bottom))
    if termination:
        lines.append(device(7 * PITCH_X, (ROWS + 1) * PITCH_Y, "top_n", "vcm", size=600))
        lines.append(device(8 * PITCH_X, (ROWS + 1) * PITCH_Y, "top_p", "vcm", size=600))
    return "\n".join(lines) + "\n"


def swap(table, first, second):
    """Table with the cells at two (column, row) places exchanged."""
    rows = [list(row) for row in table]
    (c1, r1), (c2, r2) = first, second
    a, b = rows[ROWS - 1 - r1][c1], rows[ROWS - 1 - r2][c2]
    rows[ROWS - 1 - r1][c1], rows[ROWS - 1 - r2][c2] = b, a
    return ["".join(row) for row in rows]


# ------------------------------------------------------------------------------
# Known placements
# ------------------------------------------------------------------------------
def test_drawn_placement_is_centred_but_for_plate_0():
    figures, worst = measure(parse_ext(ext_text(PLACEMENT)))
    for side in "pn":
        for plate in range(1, 7):
            assert figures[f"{side}{plate}_dx_pitch"] == pytest.approx(0, abs=1e-12)
            assert figures[f"{side}{plate}_dy_pitch"] == pytest.approx(0, abs=1e-12)
    assert figures["p0_dx_pitch"] == pytest.approx(-0.5)
    assert figures["n0_dx_pitch"] == pytest.approx(0.5)
    assert figures["p0_dy_pitch"] == pytest.approx(0)
    assert figures["centroid_offset_pitch"] == pytest.approx(0.5)
    assert figures["dummy_units"] == 88
    assert worst == "p0"


def test_swap_of_plates_6_and_0_is_caught():
    table = swap(PLACEMENT, (7, 8), (7, 6))
    figures, worst = measure(parse_ext(ext_text(table)))
    assert figures["p0_dy_pitch"] == pytest.approx(-2)
    assert figures["p0_dx_pitch"] == pytest.approx(-0.5)
    assert figures["p6_dy_pitch"] == pytest.approx(2 / 64)
    assert figures["n0_dy_pitch"] == pytest.approx(0)
    assert figures["centroid_offset_pitch"] == pytest.approx(2)
    assert worst == "p0"


def test_worst_is_taken_over_both_sides_and_axes():
    # p0 four rows down against n0 one column out, then the other way round
    table = swap(swap(PLACEMENT, (7, 8), (7, 4)), (8, 8), (9, 8))
    figures, worst = measure(parse_ext(ext_text(table)))
    assert figures["p0_dy_pitch"] == pytest.approx(-4)
    assert figures["n0_dx_pitch"] == pytest.approx(1.5)
    assert figures["centroid_offset_pitch"] == pytest.approx(4)
    assert worst == "p0"

    table = swap(swap(PLACEMENT, (7, 8), (7, 6)), (8, 8), (11, 8))
    figures, worst = measure(parse_ext(ext_text(table)))
    assert figures["p0_dy_pitch"] == pytest.approx(-2)
    assert figures["n0_dx_pitch"] == pytest.approx(3.5)
    assert figures["centroid_offset_pitch"] == pytest.approx(3.5)
    assert worst == "n0"


def test_a_smaller_mim_beside_the_grid_is_left_out():
    with_term, _ = measure(parse_ext(ext_text(PLACEMENT, termination=True)))
    without, _ = measure(parse_ext(ext_text(PLACEMENT)))
    assert with_term == without


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    with pytest.raises(ExtError, match="no such layout"):
        extract(tmp_path / "missing.gds", "sar_cdac", tmp_path)
    assert main([str(tmp_path / "missing.gds"), "--work", str(tmp_path)]) == 1


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    with pytest.raises(ExtError, match="Magic wrote no"):
        extract(gds, "sar_cdac", tmp_path / "work")


def test_unknown_line_fails():
    with pytest.raises(ExtError, match="line 3: unexpected 'fet'"):
        parse_ext("tech sky130A\nscale 1000 1 500000\nfet nfet 0 0 1 1\n")


def test_device_with_a_missing_terminal_fails():
    line = device(0, 0, "top_p", "bp6").rsplit('"bp6"', 1)[0]
    with pytest.raises(ExtError, match="two terminals"):
        parse_ext(line + "\n")


def test_empty_extraction_fails():
    with pytest.raises(ExtError, match="no device"):
        parse_ext(HEADER)


def test_unit_on_a_foreign_net_fails():
    text = ext_text(PLACEMENT).replace('"top_p" 4416 0 "bp3"', '"top_p" 4416 0 "vcm"', 1)
    with pytest.raises(ExtError, match="joins top_p and vcm"):
        measure(parse_ext(text))


def test_top_plate_of_the_wrong_side_fails():
    text = ext_text(PLACEMENT).replace('"top_p" 4416 0 "bp3"', '"top_n" 4416 0 "bp3"', 1)
    with pytest.raises(ExtError, match="has top plate top_n"):
        measure(parse_ext(text))


def test_unit_count_of_a_plate_is_checked():
    text = ext_text(PLACEMENT).replace('"bp5"', '"bp4"', 1)
    with pytest.raises(ExtError, match="plate p5 has 31 units"):
        measure(parse_ext(text))


# ------------------------------------------------------------------------------
# Netlist comparison
# ------------------------------------------------------------------------------
def netlist_text(table):
    lines = [".subckt sar_cdac top_p top_n vcm vssa"]
    for index, line in enumerate(ext_text(table).splitlines()):
        if not line.startswith("device"):
            continue
        fields = line.replace('"', "").split()
        size = "6" if "w=1200" in fields else "3"
        lines.append(f"X{index} {fields[10]} {fields[13]} {MIM} l={size}")
        lines.append(f"+ w={size}")
    lines.append(".ends sar_cdac")
    return "\n".join(lines) + "\n"


def test_netlist_units_match_the_layout():
    units = netlist_units(netlist_text(PLACEMENT))
    assert units == ext_units(parse_ext(ext_text(PLACEMENT)))
    assert units["top_p", "bp6"] == 64
    assert units["top_n", "bn0"] == 1
    assert units["vssa", "vssa"] == 88
    assert ("top_p", "vcm") not in units


def test_netlist_with_a_unit_on_another_plate_differs():
    text = netlist_text(PLACEMENT).replace(" top_p bp5 ", " top_p bp4 ", 1)
    assert netlist_units(text) != ext_units(parse_ext(ext_text(PLACEMENT)))


def test_unreadable_netlist_instance_fails():
    with pytest.raises(ExtError, match="unreadable MIM instance"):
        netlist_units(f"X1 top_p {MIM} w=6 l=6\n")
    with pytest.raises(ExtError, match="no MIM instance"):
        netlist_units("* empty\n")


def test_main_prints_the_row_figure_and_checks_the_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(centroids, "extract", lambda gds, cell, work: ext_text(PLACEMENT))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text(PLACEMENT))
    arguments = ["array.gds", "--work", str(tmp_path), "--netlist", str(netlist)]
    assert main(arguments) == 0
    out = capsys.readouterr().out
    assert "centroid_offset_pitch = 0.5000" in out
    assert "dummy_units = 88.0000" in out

    netlist.write_text(netlist_text(PLACEMENT).replace(" top_p bp5 ", " top_p bp4 ", 1))
    assert main(arguments) == 1
    assert "differ" in capsys.readouterr().err
