# ------------------------------------------------------------------------------
# test_pair_centroids.py  Tests of the input-pair centroid measurement
# ------------------------------------------------------------------------------

import pytest

from adcmeas import pair_centroids
from adcmeas.pair_centroids import ExtError, main, measure, netlist_fingers, parse_ext

# Gate of every finger, as in the layout script: A on inp, B on inn, d a dummy
DRAWN = ("dAABBBBAAd", "dBBAAAABBd")

PITCH = 98          # finger pitch in .ext units of 5 nm (0.49 um)
ROW_PITCH = 1764    # 8.82 um between the rows
WIDTH, LENGTH = 1376, 40
HEADER = """\
timestamp 0
version 8.3
tech sky130A
style ngspice()
scale 1000 1 500000
resistclasses 4400000 2200000
parameters sky130_fd_pr__pfet_01v8 l=l w=w a1=as p1=ps a2=ad p2=pd
port "inp" 1 -680 10050 -620 10130 m3
node "tail" 758 98.9 428 100 pdif 0 0
substrate "VSUBS" 0 0 -1073741817 -1073741817 space 0 0
cap "inp" "tail" 12.5
"""


def device(x, y, gate, width=WIDTH, model="sky130_fd_pr__pfet_01v8"):
    return (f'device msubckt {model} {x} {y} {x + 1} {y + 1} l={LENGTH} w={width} '
            f'"vdda" "{gate}" 80 0 "di" {width} 39904,1434 "tail" {width} 39904,1434')


def ext_text(rows, width_of=None):
    """A flat extraction with one device a finger, dummies on tail."""
    lines = [HEADER]
    for r, row in enumerate(rows):
        y = -r * ROW_PITCH
        for j, c in enumerate(row):
            x = round((j - (len(row) - 1) / 2) * PITCH) - LENGTH // 2
            gate = {"A": "inp", "B": "inn", "d": "tail"}[c]
            width = width_of(r, j) if width_of else WIDTH
            lines.append(device(x, y, gate, width))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known placements
# ------------------------------------------------------------------------------
def test_drawn_placement_is_centred():
    figures, _ = measure(parse_ext(ext_text(DRAWN)))
    assert figures["fingers_inp"] == 8
    assert figures["fingers_inn"] == 8
    assert figures["pair_dx_um"] == pytest.approx(0, abs=1e-12)
    assert figures["pair_dy_um"] == pytest.approx(0, abs=1e-12)
    assert figures["pair_centroid_offset_um"] == pytest.approx(0, abs=1e-12)


def test_two_pairs_exchanged_move_the_centroids_apart():
    # one drain pair of each input trades places in the upper row
    swapped = ("dBBAABBAAd", DRAWN[1])
    figures, axis = measure(parse_ext(ext_text(swapped)))
    assert figures["pair_dx_um"] == pytest.approx(0.49)
    assert figures["pair_dy_um"] == pytest.approx(0, abs=1e-12)
    assert figures["pair_centroid_offset_um"] == pytest.approx(0.49)
    assert axis == "x"

    mirrored = ("dAABBAABBd", DRAWN[1])
    figures, _ = measure(parse_ext(ext_text(mirrored)))
    assert figures["pair_dx_um"] == pytest.approx(-0.49)
    assert figures["pair_centroid_offset_um"] == pytest.approx(0.49)


def test_worst_is_taken_over_both_axes():
    # xinp wholly in the upper row: 8.82 um apart in y, none in x
    figures, axis = measure(parse_ext(ext_text(("dAAAAAAAAd", "dBBBBBBBBd"))))
    assert figures["pair_dy_um"] == pytest.approx(8.82)
    assert figures["pair_dx_um"] == pytest.approx(0, abs=1e-12)
    assert figures["pair_centroid_offset_um"] == pytest.approx(8.82)
    assert axis == "y"

    # and the other way round, x the larger
    figures, axis = measure(parse_ext(ext_text(("dAAAABBBBd", "dAAAABBBBd"))))
    assert figures["pair_dx_um"] == pytest.approx(-1.96)
    assert figures["pair_dy_um"] == pytest.approx(0, abs=1e-12)
    assert figures["pair_centroid_offset_um"] == pytest.approx(1.96)
    assert axis == "x"


def test_other_devices_are_left_out():
    text = ext_text(DRAWN) + device(5000, 5000, "clk_bar", 84, "sky130_fd_pr__nfet_01v8") + "\n"
    assert len(parse_ext(text)) == 16


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_layout_fails(tmp_path):
    assert main([str(tmp_path / "missing.gds"), "--work", str(tmp_path)]) == 1


def test_garbled_layout_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"not a layout")
    assert main([str(gds), "--work", str(tmp_path / "work")]) == 1
    assert "Magic wrote no" in capsys.readouterr().err


def test_unknown_line_fails():
    with pytest.raises(ExtError, match="unexpected 'fet'"):
        parse_ext(HEADER + "fet pfet 0 0 1 1\n")


def test_device_before_scale_fails():
    with pytest.raises(ExtError, match="before the scale line"):
        parse_ext(device(0, 0, "inp") + "\n" + HEADER)


def test_device_without_gate_fails():
    line = device(0, 0, "inp").split('"vdda"')[0] + '"vdda"'
    with pytest.raises(ExtError, match="a substrate and a gate"):
        parse_ext(HEADER + line + "\n")


def test_empty_extraction_fails():
    with pytest.raises(ExtError, match="no device"):
        parse_ext(HEADER)


def test_missing_input_fails():
    with pytest.raises(ExtError, match="no finger with its gate on inn"):
        measure(parse_ext(ext_text(("dAAAAAAAAd",))))


def test_unequal_counts_fail():
    with pytest.raises(ExtError, match="inp has 9 fingers and inn 7"):
        measure(parse_ext(ext_text((DRAWN[0], "dABAAAABBd"))))


def test_unequal_sizes_fail():
    text = ext_text(DRAWN, width_of=lambda r, j: WIDTH + 2 if (r, j) == (0, 1) else WIDTH)
    with pytest.raises(ExtError, match="differ in model or size"):
        measure(parse_ext(text))


# ------------------------------------------------------------------------------
# Netlist comparison
# ------------------------------------------------------------------------------
def netlist_text(rows):
    lines = [".subckt sar_comparator inp inn clk outp outn vdda vssa"]
    for r, row in enumerate(rows):
        for j, c in enumerate(row):
            gate = {"A": "inp", "B": "inn", "d": "tail"}[c]
            drain = {"A": "di_a", "B": "di_b", "d": "tail"}[c]
            lines.append(f"X{r}_{j} {drain} {gate} tail vdda sky130_fd_pr__pfet_01v8 ad=0.9976")
            lines.append("+ w=6.88 l=0.2")
    lines.append("C1 inp vssa 1.5f")
    lines.append(".ends sar_comparator")
    return "\n".join(lines) + "\n"


def test_netlist_fingers_are_counted():
    assert netlist_fingers(netlist_text(DRAWN)) == {"inp": 8, "inn": 8}


def test_unreadable_netlist_instance_fails():
    with pytest.raises(ExtError, match="unreadable MOS instance"):
        netlist_fingers("X1 di_a inp tail sky130_fd_pr__pfet_01v8 w=6.88 l=0.2\n")
    with pytest.raises(ExtError, match="no MOS instance"):
        netlist_fingers("* empty\n")


def test_main_prints_the_row_figure_and_checks_the_netlist(tmp_path, monkeypatch, capsys):
    swapped = ("dBBAABBAAd", DRAWN[1])
    monkeypatch.setattr(pair_centroids, "extract_layout", lambda gds, cell, work=None: ext_text(swapped))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text(DRAWN))
    arguments = ["comparator.gds", "--work", str(tmp_path), "--netlist", str(netlist)]
    assert main(arguments) == 0
    output = capsys.readouterr().out
    assert "pair_centroid_offset_um = 0.4900" in output
    assert "fingers_inp = 8" in output

    # one finger more in the netlist than drawn
    netlist.write_text(netlist_text(("dAABBBBAAA", DRAWN[1])))
    assert main(arguments) == 1
    assert "input fingers" in capsys.readouterr().err

    assert main(["comparator.gds", "--work", str(tmp_path), "--netlist",
                 str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
