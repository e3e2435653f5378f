# ------------------------------------------------------------------------------
# test_model.py  Tests of the converter model and its parameter fits
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from adcmeas import LSB_V
from adcmeas.conversions import ideal_code, residual_error
from adcmeas.model import (ModelError, Pwl, Sine, check_parameters, ideal_parameters, ramp,
                           read_parameters, rtl_sources, run_model, write_parameters)
from adcmeas.model_bench import compare_instants, gather_tables, mismatch_sample, stimulus_from_waves
from adcmeas.model_blocks import ROOT, fit_hold, fit_tau, plain_deck, reference_errors

CASES = Path(__file__).resolve().parent / "cases"


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_parameters_read_back(tmp_path):
    parameters = read_parameters(CASES / "model_parameters_typical.txt")
    assert parameters["CAP_P6"] == pytest.approx(5.166e-12)
    assert parameters["NOISE"] == pytest.approx(1.155e-4)
    assert parameters["SEED"] == 1

    write_parameters(tmp_path / "again.txt", parameters)
    assert read_parameters(tmp_path / "again.txt") == parameters


def test_parameters_garbled_line_fails():
    with pytest.raises(ModelError, match="not NAME = value"):
        read_parameters(CASES / "model_parameters_garbled.txt")


def test_parameters_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        read_parameters(tmp_path / "absent.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("CAP_P3", "CAP_P9"), "unknown model parameter CAP_P9"),
    (lambda text: text + "OFFSET = 1e-3\n", "OFFSET given twice"),
    (lambda text: text.replace("NOISE         = 0.0001155", "NOISE = nan"), "NOISE is not finite"),
    (lambda text: text.replace("CAP_N0        = 8.029e-14", "CAP_N0 = -8.029e-14"), "CAP_N0 must be positive"),
    (lambda text: text.replace("SEED          = 1", "SEED = 1.5"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("TAU2")),
     "not given: TAU2"),
])
def test_parameters_bad_values_fail(tmp_path, edit, message):
    text = edit((CASES / "model_parameters_typical.txt").read_text())
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(ModelError, match=message):
        read_parameters(tmp_path / "bad.txt")


# ------------------------------------------------------------------------------
# Sources and decks
# ------------------------------------------------------------------------------
def test_rtl_sources_drop_the_wrapper(tmp_path):
    shutil.copy(CASES / "model_rtl.mk", tmp_path / "Makefile")
    (tmp_path / "rtl").mkdir()
    for name in ("sar_clock_gate.sv", "sar_control.sv", "sar_adc8_cosim.sv"):
        (tmp_path / "rtl" / name).write_text("")
    names = [path.name for path in rtl_sources(tmp_path / "Makefile")]
    assert names == ["sar_clock_gate.sv", "sar_control.sv"]

    (tmp_path / "rtl" / "sar_clock_gate.sv").unlink()
    with pytest.raises(ModelError, match="no such RTL source"):
        rtl_sources(tmp_path / "Makefile")


def test_rtl_sources_need_the_variable(tmp_path):
    (tmp_path / "Makefile").write_text("COSIM := x.so\n")
    with pytest.raises(ModelError, match="one RTL variable"):
        rtl_sources(tmp_path / "Makefile")


def test_plain_deck_assembly(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit corner\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n.param tolerance=1e-5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    text = plain_deck(CASES / "model_deck.spice", header, netlist)
    lines = text.splitlines()

    assert lines[0] == "model deck assembly case"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {netlist.resolve()}"
    # the project include is written in, the cell's schematic left to the netlist
    assert "rincluded a b 1k" in lines
    assert not any("sar_comparator" in line for line in lines)
    assert "$ROOT" not in text and f"* library at {ROOT}/build/logic" in lines
    # the corner's parameters come again last, then .end
    assert lines[-4:] == [".param vdd=1.8", ".param vref=1.2", ".param tolerance=1e-5", ".end"]

    with pytest.raises(ModelError, match="no such file"):
        plain_deck(CASES / "absent.spice", header, netlist)


def test_stimulus_from_waves_keeps_the_corners():
    time = np.linspace(0, 10e-6, 10001)
    corners_t = np.array([0, 2e-6, 2.001e-6, 5e-6, 5.001e-6, 10e-6])
    corners_v = np.array([-1.1, -1.1, 0.3, 0.3, -0.7, -0.7])
    level = np.interp(time, corners_t, corners_v)
    waves = {"time": time, "v(inp_source)": 0.6 + level / 2, "v(inn_source)": 0.6 - level / 2}
    stimulus = stimulus_from_waves(waves)
    assert len(stimulus.times) <= 8
    probe = np.linspace(0, 10e-6, 997)
    assert np.max(np.abs(stimulus.level(probe) - np.interp(probe, corners_t, corners_v))) < 1e-9


def compare_table(path, corner, shift=0):
    rows = [f"{corner} {index} {100 + index} {100 + index + shift}" for index in range(16)]
    path.write_text("corner conversion transistor model\n" + "\n".join(rows) + "\n")
    return path


def test_gather_tables_keeps_every_corner(tmp_path):
    tables = [compare_table(tmp_path / f"{corner}.txt", corner, shift)
              for corner, shift in (("typical", 0), ("slow", 1), ("fast", -1))]
    gather_tables(tmp_path / "all" / "model_compare.txt", tables)
    lines = (tmp_path / "all" / "model_compare.txt").read_text().splitlines()
    assert lines[0] == "corner conversion transistor model"
    assert len(lines) == 49
    assert lines[17] == "slow 0 100 101" and lines[48] == "fast 15 115 114"


def test_gather_tables_refuses_short_or_missing_tables(tmp_path):
    short = compare_table(tmp_path / "short.txt", "typical")
    short.write_text("\n".join(short.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ModelError, match="expected 16 rows"):
        gather_tables(tmp_path / "out.txt", [short])
    with pytest.raises(ModelError, match="no such table"):
        gather_tables(tmp_path / "out.txt", [tmp_path / "absent.txt"])


def test_mismatch_sample_reads_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n.temp 27\n")
    assert mismatch_sample(header)
    header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
    assert not mismatch_sample(header)
    header.write_text(".temp 27\n")
    with pytest.raises(ModelError, match="no MC_MM_SWITCH"):
        mismatch_sample(header)


def test_compare_instants_bounds_the_skew_both_ways():
    transistors = 2.6893e-6 + 1e-6 * np.arange(12)
    compare_instants(transistors - 1.3e-9, transistors)
    for skew in (6e-9, -6e-9):
        with pytest.raises(ModelError, match="apart"):
            compare_instants(transistors + skew, transistors)
    with pytest.raises(ModelError, match="against"):
        compare_instants(transistors[:-1], transistors)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------
def tracking_record(coefficients):
    time = np.linspace(0, 2.3e-6, 4000)
    top = 0.6 + 0.56 * np.sin(2 * np.pi * 437.5e3 * time)
    slope = 0.56 * 2 * np.pi * 437.5e3 * np.cos(2 * np.pi * 437.5e3 * time)
    x = top - 0.6
    tau = sum(value * x ** power for power, value in enumerate(coefficients))
    return top + tau * slope, top, slope


def test_fit_tau_known_answer():
    known = (12e-9, 2e-9, 5e-9, 6e-9, 1e-9, -3e-8, -2e-8)
    source, top, slope = tracking_record(known)
    found, residual = fit_tau(source, top, slope)
    assert np.allclose(found, known, rtol=1e-6, atol=1e-15)
    assert residual < 1e-9


def test_fit_tau_refuses_a_negative_time_constant():
    source, top, slope = tracking_record((12e-9, 0, 5e-9, 0, 0, 0, 0))
    with pytest.raises(ModelError, match="not positive"):
        fit_tau(source, top, -slope)


def test_fit_tau_garbled_records_fail():
    source, top, slope = tracking_record((12e-9, 0, 0, 0, 0, 0, 0))
    source[7] = np.nan
    with pytest.raises(ModelError, match="not finite"):
        fit_tau(source, top, slope)
    with pytest.raises(ModelError, match="too few"):
        fit_tau(top[:10], top[:10], slope[:10])
    with pytest.raises(ModelError, match="one length"):
        fit_tau(top, top[:-1], slope)


def hold_record(aperture, injection, offsets):
    phase = np.linspace(0, 2 * np.pi, 19, endpoint=False)
    records = {}
    for side, sign in (("p", 1), ("n", -1)):
        level = 0.6 + sign * 0.56 * np.sin(phase)
        slope = sign * 0.56 * 2 * np.pi * 875e3 * np.cos(phase)
        x = level - 0.6
        step = (slope * sum(value * x ** power for power, value in enumerate(aperture))
                + offsets[side] + sum(value * x ** (power + 1) for power, value in enumerate(injection)))
        records[side] = (slope, level, step)
    return records


def test_fit_hold_known_answer():
    found, residual = fit_hold(hold_record((-1.4e-9, 1.2e-9, 0.7e-9), (2.5e-3, 9.9e-3, -4.5e-3, -10e-3),
                                           {"p": -2.4e-3, "n": -1.9e-3}))
    expected = {"APERTURE0": -1.4e-9, "APERTURE1": 1.2e-9, "APERTURE2": 0.7e-9,
                "INJECTION1": 2.5e-3, "INJECTION2": 9.9e-3, "INJECTION3": -4.5e-3,
                "INJECTION4": -10e-3, "INJECTION_P0": -2.4e-3, "INJECTION_N0": -1.9e-3}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    assert residual < 1e-9


def test_fit_hold_needs_both_sides_and_both_slopes():
    records = hold_record((1e-9, 0, 0), (0, 0, 0, 0), {"p": 0, "n": 0})
    with pytest.raises(ModelError, match="both sides"):
        fit_hold({"p": records["p"]})
    # a rising slope alone cannot tell the aperture from the injection
    one_way = {side: tuple(column[:5] for column in records[side]) for side in records}
    with pytest.raises(ModelError, match="separate"):
        fit_hold(one_way)
    garbled = dict(records, n=(records["n"][0], records["n"][1][:-1], records["n"][2]))
    with pytest.raises(ModelError, match="one length"):
        fit_hold(garbled)


def test_reference_errors_known_answer():
    parameters = ideal_parameters(unit=80e-15, parasitic=80e-15)
    errors = reference_errors(parameters, idle_current=2e-6, decoupling=20e-12)
    # 100 ohm x (2 uA + 1 MHz x 10.16 pF x 0.6 V) against 1.2 V, times 128 LSB
    assert errors["reference_drop_lsb"] == pytest.approx(100 * (2e-6 + 6.096e-6) / 1.2 * 128, rel=1e-3)
    assert errors["reference_settling_lsb"] < 1e-4


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------
def away_from_transitions(record, margin_lsb=0.02):
    position = record.input_v / LSB_V
    return np.abs(position - np.round(position)) > margin_lsb


def test_ideal_model_gives_the_ideal_transfer(tmp_path):
    record = run_model(tmp_path, ideal_parameters(), ramp(600, 2.5e-6), 600)
    keep = away_from_transitions(record)
    assert keep.sum() > 500
    assert np.array_equal(record.code[keep], ideal_code(record.input_v[keep]))
    assert record.code.min() == 0 and record.code.max() == 255


def test_short_msb_plate_gives_a_wrong_transfer(tmp_path):
    parameters = ideal_parameters()
    parameters["CAP_P6"] *= 60 / 64
    parameters["CAP_N6"] *= 60 / 64
    record = run_model(tmp_path, parameters, ramp(600, 2.5e-6), 600)
    assert np.max(np.abs(record.code - ideal_code(record.input_v))) >= 2


def levels_stimulus(levels):
    # level k from 0.5 us before its sampling edge at 2.688 + k us to 0.5 us after
    times = np.repeat(2.2e-6 + 1e-6 * np.arange(len(levels)), 2) + np.tile([1e-9, 1e-6], len(levels))
    return Pwl(tuple(times), tuple(np.repeat(levels, 2)))


def test_residual_of_the_ideal_model_is_its_input(tmp_path):
    levels = (np.array([10, 140, 245, 115]) - 128 + 0.25) * LSB_V
    record = run_model(tmp_path, ideal_parameters(), levels_stimulus(levels), 4)
    errors = residual_error(record.input_v, record.code, record.residual_v)
    assert np.max(np.abs(errors)) < 0.02


def test_short_msb_plates_show_in_the_residual(tmp_path):
    parameters = ideal_parameters()
    parameters["CAP_P6"] *= 0.98
    parameters["CAP_N6"] *= 0.98
    levels = (np.array([10, 245]) - 128 + 0.25) * LSB_V
    record = run_model(tmp_path, parameters, levels_stimulus(levels), 2)
    errors = residual_error(record.input_v, record.code, record.residual_v)
    # both MSB plates 2 percent short, seen with opposite signs at the two ends
    assert errors[0] == pytest.approx(-0.111, abs=0.01)
    assert errors[1] == pytest.approx(0.111, abs=0.01)


@pytest.mark.parametrize("offset_lsb", [3, -3])
def test_offset_moves_every_code_its_own_way(tmp_path, offset_lsb):
    parameters = ideal_parameters()
    parameters["OFFSET"] = offset_lsb * LSB_V
    levels = np.array([-0.5, -0.2, 0.1, 0.4]) + 0.5 * LSB_V
    # level k from 0.5 us before its sampling edge at 2.688 + k us to 0.5 us after
    times = np.repeat(2.2e-6 + 1e-6 * np.arange(4), 2) + np.tile([1e-9, 1e-6], 4)
    record = run_model(tmp_path, parameters, Pwl(tuple(times), tuple(np.repeat(levels, 2))), 4)
    assert np.array_equal(record.code, ideal_code(levels) - offset_lsb)


def test_sine_lands_on_its_samples(tmp_path):
    sine = Sine(1.1, 437.5e3, 0.0)
    record = run_model(tmp_path, ideal_parameters(), sine, 16)
    assert np.allclose(np.diff(record.sample_s), 1e-6, atol=1e-12)
    assert np.allclose(record.input_v, sine.level(record.sample_s), atol=1e-9)
    assert np.max(np.abs(record.code - ideal_code(record.input_v))) <= 1


def test_module_defaults_convert(tmp_path):
    levels = (np.array([10, 75, 149, 245]) - 127.5) * LSB_V
    times = np.repeat(2.2e-6 + 1e-6 * np.arange(4), 2) + np.tile([1e-9, 1e-6], 4)
    record = run_model(tmp_path, None, Pwl(tuple(times), tuple(np.repeat(levels, 2))), 4)
    assert np.array_equal(record.code, ideal_code(levels))
    assert read_parameters(CASES / "model_parameters_typical.txt")["TAU0"] == pytest.approx(1.197e-8)


def test_bad_stimulus_fails(tmp_path):
    with pytest.raises(ModelError, match="must increase"):
        run_model(tmp_path, ideal_parameters(), Pwl((0.0, 1e-6, 1e-6), (0.0, 0.1, 0.2)), 4)
    with pytest.raises(ModelError, match="positive whole number"):
        run_model(tmp_path, ideal_parameters(), ramp(4, 2.5e-6), 0)


def test_garbled_stimulus_file_stops_the_testbench(tmp_path):
    run_model(tmp_path, ideal_parameters(), ramp(2, 2.5e-6), 2)
    (tmp_path / "stimulus.txt").write_text("pwl 2\n0 0.1\nfast 0.2\nconversions 2\n")
    run = subprocess.run(["vvp", "-n", "model.vvp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode != 0 or "FATAL" in run.stdout + run.stderr
    assert "unreadable" in run.stdout + run.stderr


def test_unknown_parameter_fails_before_compiling(tmp_path):
    parameters = dict(ideal_parameters(), CAP_P7=1e-12)
    with pytest.raises(ModelError, match="unknown model parameter CAP_P7"):
        run_model(tmp_path, parameters, ramp(2, 2.5e-6), 2)
    assert not (tmp_path / "model.vvp").exists()


def test_check_parameters_fills_defaults():
    parameters = ideal_parameters()
    del parameters["VREF"]
    assert check_parameters(parameters)["VREF"] == 1.2
