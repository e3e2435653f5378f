# ------------------------------------------------------------------------------
# test_adcmeas.py  Tests of the measurement package
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from adcmeas import LSB_V
from adcmeas.linearity import code_density
from adcmeas.records import RecordError, check_codes, read_table
from adcmeas.sine_bench import measure
from adcmeas.sinefit import applied_error, fit_sine
from adcmeas.spectrum import analyse

CASES = Path(__file__).parent / "cases"
FREQUENCY = 437.5e3


def quantise(volts):
    return np.clip(128 + np.floor(volts / LSB_V), 0, 255)


def write_record(path, times, volts, codes):
    rows = ["sample_s input_v code"]
    rows += [f"{t:.6e} {v:.6f} {int(c)}" for t, v, c in zip(times, volts, codes)]
    path.write_text("\n".join(rows) + "\n")


def sampling_instants(count=16, start=2.689e-6):
    return start + 1e-6 * np.arange(count)


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------
def test_sndr_of_a_known_spur():
    count, signal_bin = 4096, 401
    n = np.arange(count)
    tone = 100.0 * np.sin(2 * np.pi * signal_bin * n / count)
    spur = 1.0 * np.sin(2 * np.pi * 3 * signal_bin * n / count + 0.4)
    figures = analyse(tone + spur)
    assert figures.sndr_db == pytest.approx(40.0, abs=0.01)
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert figures.signal_bin == signal_bin
    assert figures.enob == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)


def test_spur_at_nyquist_counts_its_own_power():
    count, signal_bin = 4096, 401
    n = np.arange(count)
    tone = 100.0 * np.sin(2 * np.pi * signal_bin * n / count)
    nyquist = 1.0 * np.cos(np.pi * n)
    figures = analyse(tone + nyquist)
    assert figures.sndr_db == pytest.approx(36.99, abs=0.01)
    assert figures.sfdr_db == pytest.approx(36.99, abs=0.01)


@pytest.mark.parametrize("third, fifth", [(1.0, 0.5), (0.5, 1.0)])
def test_sfdr_takes_the_larger_of_two_spurs(third, fifth):
    count, signal_bin = 4096, 401
    n = np.arange(count)
    tone = 100.0 * np.sin(2 * np.pi * signal_bin * n / count)
    spurs = (third * np.sin(2 * np.pi * 3 * signal_bin * n / count + 0.4)
             + fifth * np.sin(2 * np.pi * 5 * signal_bin * n / count + 1.1))
    figures = analyse(tone + spurs)
    assert figures.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert figures.sndr_db == pytest.approx(10 * np.log10(1e4 / 1.25), abs=0.01)


def test_sndr_of_an_ideal_quantiser():
    count = 4096
    n = np.arange(count)
    volts = 1.2 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 1021 * n / count + 0.3)
    figures = analyse(quantise(volts))
    assert figures.sndr_db == pytest.approx(6.02 * 8 + 1.76 - 0.5, abs=0.5)


def test_spectrum_refuses_a_short_or_broken_record():
    with pytest.raises(RecordError):
        analyse(np.ones(4))
    with pytest.raises(RecordError):
        analyse(np.array([1.0, 2.0, np.nan, 4.0] * 4))
    with pytest.raises(RecordError):
        analyse(np.full(64, 7.0))


# ------------------------------------------------------------------------------
# Sine fit
# ------------------------------------------------------------------------------
def test_fit_recovers_amplitude_phase_and_offset():
    times = sampling_instants()
    values = 3.0 + 110.0 * np.sin(2 * np.pi * FREQUENCY * times + 0.7)
    fit = fit_sine(times, values, FREQUENCY)
    assert fit.amplitude == pytest.approx(110.0, rel=1e-9)
    assert fit.phase == pytest.approx(0.7, abs=1e-9)
    assert fit.offset == pytest.approx(3.0, abs=1e-9)
    assert fit.worst_residual < 1e-9


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fit_reports_the_worst_residual_of_either_sign(sign):
    times = sampling_instants()
    values = 110.0 * np.sin(2 * np.pi * FREQUENCY * times)
    values[5] += sign * 4.0
    values[11] -= sign * 1.0
    fit = fit_sine(times, values, FREQUENCY)
    assert np.argmax(np.abs(fit.residual)) == 5
    assert fit.worst_residual == pytest.approx(4.0 * 13 / 16, abs=0.4)


def test_fit_refuses_too_few_points():
    with pytest.raises(RecordError):
        fit_sine([0.0, 1e-6, 2e-6], [1.0, 2.0, 3.0], FREQUENCY)


# ------------------------------------------------------------------------------
# Error against the applied input
# ------------------------------------------------------------------------------
def applied_sine():
    times = sampling_instants()
    return 1.1 * np.sin(2 * np.pi * FREQUENCY * times)


def test_applied_error_of_an_ideal_converter_is_under_half_an_lsb():
    volts = applied_sine()
    assert applied_error(quantise(volts), volts, LSB_V, 0.0034, 0.3) <= 0.5


def test_applied_error_sees_stuck_inverted_and_shrunken_outputs():
    volts = applied_sine()
    stuck = np.full(volts.size, 128)
    inverted = 255 - quantise(volts)
    shrunken = quantise(0.91 * volts)
    for codes in (stuck, inverted, shrunken):
        assert applied_error(codes, volts, LSB_V, 0.0034, 0.3) > 5
    # the three-parameter fit alone passes the stuck and inverted records
    times = sampling_instants()
    assert fit_sine(times, stuck, FREQUENCY).worst_residual < 1
    assert fit_sine(times, inverted, FREQUENCY).worst_residual < 1


@pytest.mark.parametrize("sign", [1, -1])
def test_applied_error_takes_the_worst_of_either_sign(sign):
    volts = applied_sine()
    codes = quantise(volts)
    codes[3] += sign * 3
    codes[9] -= sign * 1
    assert applied_error(codes, volts, LSB_V, 0.0034, 0.3) == pytest.approx(3.0, abs=0.6)


# ------------------------------------------------------------------------------
# Sine bench record
# ------------------------------------------------------------------------------
def test_sine_record_of_an_ideal_converter(tmp_path):
    times = sampling_instants()
    volts = 1.133 * np.sin(2 * np.pi * FREQUENCY * times)
    delayed = 1.133 * np.sin(2 * np.pi * FREQUENCY * (times - 13e-9))
    write_record(tmp_path / "sine_codes.txt", times, volts, quantise(delayed))
    figures, codes = measure(tmp_path / "sine_codes.txt", FREQUENCY)
    assert figures["fit_error_lsb"] < 0.75
    assert figures["applied_error_lsb"] <= 0.5
    assert figures["track_delay_ns"] == pytest.approx(13, abs=2)
    assert codes.size == 16


def test_sine_record_with_memory_fails_the_applied_error(tmp_path):
    times = sampling_instants()
    volts = 1.133 * np.sin(2 * np.pi * FREQUENCY * times)
    # 16 samples hold exactly 7 periods, so the first sample's predecessor
    # is the last one
    held = 0.95 * volts + 0.05 * np.roll(volts, 1)
    write_record(tmp_path / "sine_codes.txt", times, volts, quantise(held))
    figures, _ = measure(tmp_path / "sine_codes.txt", FREQUENCY)
    assert figures["fit_error_lsb"] < 1.2
    assert figures["applied_error_lsb"] > 3


@pytest.mark.parametrize("case", ["sine_codes_truncated.txt", "sine_codes_garbled.txt"])
def test_sine_record_refuses_a_truncated_or_garbled_file(case):
    with pytest.raises(RecordError):
        measure(CASES / case, FREQUENCY)


def test_sine_record_refuses_a_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        measure(tmp_path / "sine_codes.txt", FREQUENCY)


def test_table_refuses_a_wrong_header(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time code\n1 2\n")
    with pytest.raises(RecordError, match="header"):
        read_table(path, ("sample_s", "input_v", "code"))


def test_codes_must_be_whole_and_in_range():
    with pytest.raises(RecordError):
        check_codes([1, 2.5])
    with pytest.raises(RecordError):
        check_codes([1, 256])
    with pytest.raises(RecordError):
        check_codes([-1, 3])


# ------------------------------------------------------------------------------
# Code density
# ------------------------------------------------------------------------------
def ramp_codes(wide_code=None, hits_per_code=40):
    widths = np.ones(256)
    if wide_code is not None:
        widths[wide_code] = 2.0
        widths[wide_code + 1] = 0.5
        widths[wide_code - 1] = 0.5
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    ramp = np.linspace(0.0, edges[-1], int(256 * hits_per_code), endpoint=False)
    return np.searchsorted(edges, ramp, side="right") - 1


def test_ideal_ramp_has_no_dnl_or_inl():
    figures = code_density(ramp_codes())
    assert figures.worst_dnl < 0.05
    assert figures.worst_inl < 0.05


@pytest.mark.parametrize("wide_code", [60, 190])
def test_ramp_with_one_wide_code(wide_code):
    figures = code_density(ramp_codes(wide_code))
    # inner codes start at code 1
    assert figures.dnl[wide_code - 1] == pytest.approx(1.0, abs=0.05)
    assert figures.dnl[wide_code - 2] == pytest.approx(-0.5, abs=0.05)
    assert figures.dnl[wide_code] == pytest.approx(-0.5, abs=0.05)
    assert np.argmax(np.abs(figures.dnl)) == wide_code - 1
    assert figures.worst_dnl == pytest.approx(1.0, abs=0.05)


def test_narrow_code_is_the_worst_when_it_leads():
    widths = np.ones(256)
    widths[100] = 0.2
    widths[101] = 1.8
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    ramp = np.linspace(0.0, edges[-1], 256 * 50, endpoint=False)
    codes = np.searchsorted(edges, ramp, side="right") - 1
    figures = code_density(codes)
    assert figures.dnl[99] == pytest.approx(-0.8, abs=0.05)
    assert figures.worst_dnl == pytest.approx(0.8, abs=0.05)


def test_sine_histogram_of_an_ideal_quantiser():
    count = 2 ** 16
    n = np.arange(count)
    volts = 1.25 * np.sin(2 * np.pi * 4093 * n / count + 0.1)
    figures = code_density(quantise(volts), stimulus="sine")
    assert figures.worst_dnl < 0.1
    assert figures.worst_inl < 0.1


def test_missing_code_in_a_sine_histogram_reads_minus_one():
    count = 2 ** 16
    n = np.arange(count)
    volts = 1.25 * np.sin(2 * np.pi * 4093 * n / count + 0.1)
    codes = quantise(volts)
    codes = np.where(codes == 131, 130, codes)
    figures = code_density(codes, stimulus="sine")
    assert figures.missing_codes == [131]
    assert figures.dnl[129] == pytest.approx(1.0, abs=0.1)


@pytest.mark.parametrize("missing", [77, 200])
def test_missing_code_in_a_long_ramp_reads_minus_one(missing):
    codes = ramp_codes()
    figures = code_density(codes[codes != missing])
    assert figures.dnl[missing - 1] == -1.0
    assert figures.missing_codes == [missing]
    assert figures.worst_dnl == pytest.approx(1.0, abs=0.05)
    others = np.delete(figures.dnl, missing - 1)
    assert np.max(np.abs(others)) < 0.05
    # the missing code's share goes to the others, so INL steps by one LSB there
    assert figures.inl[missing - 1] - figures.inl[missing - 2] == pytest.approx(-1.0, abs=0.05)


def test_code_density_refuses_a_short_or_partial_record():
    codes = ramp_codes()
    with pytest.raises(RecordError, match="on average"):
        code_density(np.arange(256))
    with pytest.raises(RecordError, match="on average"):
        code_density(ramp_codes(hits_per_code=3))
    with pytest.raises(RecordError, match="end codes"):
        code_density(codes[codes < 255])
    with pytest.raises(RecordError, match="end codes"):
        code_density(codes[codes > 0])
    with pytest.raises(RecordError):
        code_density(codes, stimulus="triangle")
    with pytest.raises(RecordError):
        code_density(np.where(codes == 100, 256, codes))
