# ------------------------------------------------------------------------------
# test_conversions.py  Tests of the converter record decoder
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from adcmeas import LSB_V
from adcmeas.conversions import (COMPARATOR_CLOCK, DOUT, INPUTS, SAMPLE, TOP_PLATES, VALID,
                                 residual_error,
                                 ideal_code, main, measure, read_conversions, read_waves)
from adcmeas.records import RecordError
from conftest import write_wave_table

SUPPLY = 1.8
PERIOD = 1e-6
STEP = 1e-9


def centre(code):
    return (code - 127.5) * LSB_V


def pulse(times, starts, width):
    high = np.zeros_like(times, dtype=bool)
    for start in starts:
        high |= (times >= start) & (times < start + width)
    return np.where(high, SUPPLY, 0.0)


def write_record(path, codes, inputs, top=None, extra=True, end=None):
    """A record of len(codes) conversions, sampled at 0.5 us + k us.

    top holds the differential top-plate voltage through each conversion.
    """
    count = len(codes)
    end = end if end is not None else (count + 1) * PERIOD
    times = np.arange(0.0, end, STEP)
    falls = 0.5e-6 + PERIOD * np.arange(count)
    published = falls + 0.55e-6

    sample = np.full(times.shape, SUPPLY)
    for fall in falls:
        sample[(times >= fall) & (times < fall + 0.5e-6)] = 0.0
    columns = {SAMPLE: sample, VALID: pulse(times, published, 62.5e-9)}

    # each code holds from its valid edge to the next
    held = np.zeros(times.shape, dtype=int)
    for time, code in zip(published, codes):
        held[times >= time] = code
    for bit, name in enumerate(DOUT):
        columns[name] = ((held >> bit) & 1) * SUPPLY

    level = np.zeros(times.shape)
    for time, volts in zip(falls - 0.4e-6, inputs):
        level[times >= time] = volts
    columns[INPUTS[0]] = 0.6 + level / 2
    columns[INPUTS[1]] = 0.6 - level / 2

    if extra:
        comparisons = np.concatenate([fall + 62.5e-9 * (1 + np.arange(8)) for fall in falls])
        columns[COMPARATOR_CLOCK] = pulse(times, comparisons, 31e-9)
        top = top if top is not None else [0.0] * count
        difference = np.zeros(times.shape)
        for fall, volts in zip(falls, top):
            difference[times >= fall] = volts
        columns[TOP_PLATES[0]] = 0.6 + difference / 2
        columns[TOP_PLATES[1]] = 0.6 - difference / 2

    return write_wave_table(path, times, columns)


# ------------------------------------------------------------------------------
# Decoding
# ------------------------------------------------------------------------------
def test_codes_and_inputs_are_read_per_conversion(tmp_path):
    # 178 and 77 differ in every bit order, so a swapped bus shows
    codes = [178, 77, 200]
    inputs = [centre(178), centre(77), centre(200)]
    record = write_record(tmp_path / "levels_waves.txt", codes, inputs)
    waves = read_waves(record, (SAMPLE, VALID) + INPUTS + DOUT)
    conversions = read_conversions(waves, SUPPLY, 3)
    assert list(conversions.code) == codes
    assert list(conversions.ideal) == codes
    assert conversions.input_v == pytest.approx(inputs, abs=1e-6)
    assert conversions.sample_s == pytest.approx(0.5e-6 + PERIOD * np.arange(3), abs=2e-9)


def test_ideal_code_clamps_and_rounds_down():
    assert list(ideal_code([centre(0) - 1.0, centre(0), 0.0, -1e-6, centre(255), 2.0])) == [
        0, 0, 128, 127, 255, 255]


LEVELS = [10, 140, 245, 115, 224, 94, 203, 73, 182, 52, 161, 31]


def ideal_residual(code):
    """Residual of a code-centre input before its LSB decision, in V."""
    return ((code % 2) - 0.5) * LSB_V


def test_levels_picks_the_worst_error_in_either_order(tmp_path):
    inputs = [centre(code) for code in LEVELS]
    residuals = [ideal_residual(code) for code in LEVELS]
    for order in (1, -1):
        wrong = list(LEVELS)
        wrong[2] += 2 * order
        wrong[7] -= 1 * order
        write_record(tmp_path / "levels_waves.txt", wrong, inputs, top=residuals)
        assert measure("levels", tmp_path, SUPPLY)[0]["max_error_lsb"] == 2
        wrong[2], wrong[7] = LEVELS[2] - order, LEVELS[7] + 3 * order
        write_record(tmp_path / "levels_waves.txt", wrong, inputs, top=residuals)
        assert measure("levels", tmp_path, SUPPLY)[0]["max_error_lsb"] == 3


def test_levels_residual_error_in_either_order(tmp_path):
    inputs = [centre(code) for code in LEVELS]
    write_record(tmp_path / "levels_waves.txt", LEVELS, inputs,
                 top=[ideal_residual(code) for code in LEVELS])
    assert measure("levels", tmp_path, SUPPLY)[0]["residual_error_lsb"] == pytest.approx(0, abs=1e-3)

    for first, second in ((0.3, -0.2), (-0.2, 0.3)):
        top = [ideal_residual(code) for code in LEVELS]
        top[4] += first * LSB_V
        top[9] += second * LSB_V
        write_record(tmp_path / "levels_waves.txt", LEVELS, inputs, top=top)
        figures, _ = measure("levels", tmp_path, SUPPLY)
        assert figures["residual_error_lsb"] == pytest.approx(0.3, abs=1e-3)
        assert figures["max_error_lsb"] == 0


@pytest.mark.parametrize("shift", [0.1, -0.1])
def test_residual_error_known_answer(shift):
    # code 128 leaves plate pair 6 up and pairs 5 to 0 down: 0.3 - 64 + 63 LSB
    error = residual_error([0.3 * LSB_V], [128], [(-0.7 + shift) * LSB_V])
    assert error[0] == pytest.approx(shift, abs=1e-9)


def test_levels_residual_follows_the_decided_bits(tmp_path):
    # a residual left as if every plate had moved the other way is far off
    inputs = [centre(code) for code in LEVELS]
    top = [ideal_residual(code) + 2 * (centre(code) - ideal_residual(code)) for code in LEVELS]
    write_record(tmp_path / "levels_waves.txt", LEVELS, inputs, top=top)
    assert measure("levels", tmp_path, SUPPLY)[0]["residual_error_lsb"] > 200


def test_overrange_figures(tmp_path):
    inputs = [1.25, -1.25, centre(128), centre(128)]
    write_record(tmp_path / "overrange_waves.txt", [255, 0, 128, 128], inputs, extra=False)
    figures, _ = measure("overrange", tmp_path, SUPPLY)
    assert figures == {"overrange_high_code": 255, "overrange_low_code": 0,
                       "recovery_code": 128, "overrange_error_lsb": 0}

    # a wrapped high code and a memory of the overrange both show
    write_record(tmp_path / "overrange_waves.txt", [0, 0, 131, 128], inputs, extra=False)
    assert measure("overrange", tmp_path, SUPPLY)[0]["overrange_error_lsb"] == 255
    write_record(tmp_path / "overrange_waves.txt", [255, 0, 125, 128], inputs, extra=False)
    assert measure("overrange", tmp_path, SUPPLY)[0]["overrange_error_lsb"] == 3


def test_overrange_refuses_an_input_inside_full_scale(tmp_path):
    inputs = [1.0, -1.25, centre(128), centre(128)]
    write_record(tmp_path / "overrange_waves.txt", [255, 0, 128, 128], inputs, extra=False)
    with pytest.raises(RecordError):
        measure("overrange", tmp_path, SUPPLY)


def test_wake_figures_in_codes_and_sub_lsb(tmp_path):
    inputs = [centre(240)] * 4
    top = [centre(240) - 0.3 * LSB_V] + [centre(240)] * 3
    write_record(tmp_path / "wake_waves.txt", [238, 240, 240, 240], inputs, top=top)
    figures, _ = measure("wake", tmp_path, SUPPLY)
    assert figures["first_code"] == 238
    assert figures["settled_code"] == 240
    assert figures["first_code_error_lsb"] == 2
    assert figures["first_sample_error_lsb"] == pytest.approx(0.3, abs=0.01)


# ------------------------------------------------------------------------------
# Broken records
# ------------------------------------------------------------------------------
def test_short_record_fails(tmp_path):
    write_record(tmp_path / "levels_waves.txt", [10] * 11, [centre(10)] * 11)
    with pytest.raises(RecordError, match="11 conversions"):
        measure("levels", tmp_path, SUPPLY)


def test_missing_record_and_column_fail(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        measure("levels", tmp_path, SUPPLY)
    write_record(tmp_path / "wake_waves.txt", [240] * 4, [centre(240)] * 4, extra=False)
    with pytest.raises(RecordError, match="no column"):
        measure("wake", tmp_path, SUPPLY)


def test_garbled_record_fails(tmp_path):
    record = write_record(tmp_path / "levels_waves.txt", [10] * 12, [centre(10)] * 12)
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError, match="not a number"):
        measure("levels", tmp_path, SUPPLY)


def test_undefined_output_level_fails(tmp_path):
    record = write_record(tmp_path / "levels_waves.txt", [10] * 12, [centre(10)] * 12, extra=False)
    waves = read_waves(record, (SAMPLE, VALID) + INPUTS + DOUT)
    waves[DOUT[3]] = np.full_like(waves["time"], 0.5 * SUPPLY)
    with pytest.raises(RecordError, match="undefined"):
        read_conversions(waves, SUPPLY, 12)


def test_record_cut_before_the_last_read_fails(tmp_path):
    write_record(tmp_path / "levels_waves.txt", [10] * 12, [centre(10)] * 12,
                 end=11.5e-6 + 0.55e-6 + 10e-9)
    with pytest.raises(RecordError):
        measure("levels", tmp_path, SUPPLY)


def test_command_needs_a_supply(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_record(tmp_path / "levels_waves.txt", [10] * 12, [centre(10)] * 12)
    assert main(["levels", str(tmp_path)]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err
    assert main(["levels", str(tmp_path), "--supply", str(SUPPLY)]) == 0
    assert "max_error_lsb = 0" in capsys.readouterr().out
