# ------------------------------------------------------------------------------
# test_datasheet.py  Tests of the datasheet curve script
# ------------------------------------------------------------------------------

import argparse
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from adcmeas import LSB_V
from adcmeas.conversions import DOUT, INPUTS, SAMPLE, VALID, read_waves
from adcmeas.linearity import code_density
from adcmeas.records import RecordError
from conftest import write_wave_table
from adcmeas.spectrum import analyse

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "plot_datasheet.py"
spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

SUPPLY = 1.8
STEP = 1e-9
RELEASE = 1.0e-6
FIRST_EDGE = 3.5e-6
PERIOD = 1e-6
TAU = 0.4e-6
PNG_LIMIT = 100_000


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------
def wake_record(path, codes, vcm_end=0.6):
    """vcm rises from 0.2 V with TAU after RELEASE; conversion k samples at FIRST_EDGE + k us."""
    times = np.arange(0.0, FIRST_EDGE + (len(codes) + 0.5) * PERIOD, STEP)
    falls = FIRST_EDGE + PERIOD * np.arange(len(codes))
    published = falls + 0.55e-6

    sample = np.full(times.shape, SUPPLY)
    for fall in falls:
        sample[(times >= fall) & (times < fall + 0.5e-6)] = 0.0
    valid = np.zeros(times.shape)
    held = np.zeros(times.shape, dtype=int)
    for time, code in zip(published, codes):
        valid[(times >= time) & (times < time + 62.5e-9)] = SUPPLY
        held[times >= time] = code

    rising = np.clip(times - RELEASE, 0.0, None)
    vcm = np.where(times < RELEASE, 0.2, vcm_end - (vcm_end - 0.2) * np.exp(-rising / TAU))
    columns = {datasheet.VCM: vcm, SAMPLE: sample, VALID: valid}
    for bit, name in enumerate(DOUT):
        columns[name] = ((held >> bit) & 1) * SUPPLY
    differential = (codes[-1] - 127.5) * LSB_V
    columns[INPUTS[0]] = np.full(times.shape, 0.6 + differential / 2)
    columns[INPUTS[1]] = np.full(times.shape, 0.6 - differential / 2)
    return write_wave_table(path, times, columns)


def wake_waves(path):
    return read_waves(path, (datasheet.VCM, SAMPLE, VALID) + DOUT + INPUTS)


def test_wake_reads_vcm_at_the_first_sampling_edge(tmp_path):
    waves = wake_waves(wake_record(tmp_path / "wake_waves.txt", [238, 240, 240, 241]))
    figures = datasheet.wake_figures(waves, SUPPLY, RELEASE)
    expected = 0.6 - 0.4 * np.exp(-(FIRST_EDGE - RELEASE) / TAU)
    assert figures["first_sample_us"] == pytest.approx(2.5, abs=2e-3)
    assert figures["vcm_release_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["vcm_first_sample_v"] == pytest.approx(expected, abs=1e-3)
    assert list(figures["codes"]) == [238, 240, 240, 241]


def test_wake_refuses_a_release_after_the_first_edge(tmp_path):
    waves = wake_waves(wake_record(tmp_path / "wake_waves.txt", [240] * 4))
    with pytest.raises(RecordError):
        datasheet.wake_figures(waves, SUPPLY, FIRST_EDGE + 0.1e-6)


def test_wake_refuses_a_record_without_vcm(tmp_path):
    record = wake_record(tmp_path / "wake_waves.txt", [240] * 4)
    lines = record.read_text().splitlines()
    record.write_text("\n".join([lines[0].replace(datasheet.VCM, "v(other)")] + lines[1:]) + "\n")
    with pytest.raises(RecordError):
        wake_waves(record)


def test_wake_refuses_too_few_conversions(tmp_path):
    waves = wake_waves(wake_record(tmp_path / "wake_waves.txt", [240] * 3))
    with pytest.raises(RecordError):
        datasheet.wake_figures(waves, SUPPLY, RELEASE)


# ------------------------------------------------------------------------------
# Power-down current
# ------------------------------------------------------------------------------
def powerdown_record(path, asleep_ua=0.5, awake_ua=40.0, end=8e-6, pd_rise=2.5e-6, clock_stop=2.8e-6):
    times = np.arange(0.0, end + STEP / 2, 10 * STEP)
    asleep = times > pd_rise + 1e-6
    current = np.where(asleep, asleep_ua, awake_ua) * 1e-6
    clock = np.where((times < clock_stop) & ((times % 62.5e-9) < 31.25e-9), SUPPLY, 0.0)
    columns = {
        # vdda carries three quarters and vref the rest, both as source currents
        "i(vsupply_a)": -0.75 * current,
        "i(vreference)": -0.25 * current,
        datasheet.VCM: np.where(asleep, 0.0, 0.6),
        datasheet.CLOCK: clock,
        datasheet.POWERDOWN: np.where(times >= pd_rise, SUPPLY, 0.0),
    }
    return write_wave_table(path, times, columns)


def powerdown_waves(path):
    return read_waves(path, datasheet.SUPPLY_CURRENT + (datasheet.VCM, datasheet.CLOCK, datasheet.POWERDOWN))


def test_powerdown_averages_both_supplies_over_the_last_window(tmp_path):
    waves = powerdown_waves(powerdown_record(tmp_path / "powerdown_waves.txt"))
    figures = datasheet.powerdown_figures(waves, SUPPLY)
    assert figures["current_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["pd_rise_s"] == pytest.approx(2.5e-6, abs=20e-9)
    assert figures["window_start_s"] == pytest.approx(6e-6)


def test_powerdown_sees_current_left_in_the_window(tmp_path):
    # 40 uA from 6.00 to 6.99 us, a 10 ns ramp, then 0.5 uA for 1 us
    waves = powerdown_waves(powerdown_record(tmp_path / "powerdown_waves.txt", pd_rise=5.999e-6,
                                             clock_stop=5.5e-6))
    expected = (0.99 * 40 + 0.01 * 20.25 + 1.0 * 0.5) / 2
    assert datasheet.powerdown_figures(waves, SUPPLY)["current_ua"] == pytest.approx(expected, rel=1e-6)


def test_powerdown_refuses_a_clock_in_the_window(tmp_path):
    waves = powerdown_waves(powerdown_record(tmp_path / "powerdown_waves.txt", clock_stop=7e-6))
    with pytest.raises(RecordError):
        datasheet.powerdown_figures(waves, SUPPLY)


def test_powerdown_refuses_a_short_record(tmp_path):
    waves = powerdown_waves(powerdown_record(tmp_path / "powerdown_waves.txt", end=4e-6))
    with pytest.raises(RecordError):
        datasheet.powerdown_figures(waves, SUPPLY)


def test_powerdown_refuses_a_garbled_record(tmp_path):
    record = powerdown_record(tmp_path / "powerdown_waves.txt")
    lines = record.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        powerdown_waves(record)


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def run_folder(tmp_path, log="first_sample_us = 2.4696\n", deck=".temp 0.0\n.param vdd=1.62\n"):
    folder = tmp_path / "spec" / "wake" / "slow_temp_0.0"
    folder.mkdir(parents=True)
    (folder / "wake_waves.txt").write_text("time\n")
    (folder / "run.sp").write_text("title\n" + deck + ".param vdd=1.62\n")
    (folder / "run.log").write_text(log)
    return folder


def test_run_folder_gives_corner_supply_and_temperature(tmp_path):
    folder = run_folder(tmp_path)
    run = datasheet.find_run(tmp_path, "wake", "wake_waves.txt")
    assert (run.folder, run.corner, run.supply, run.temperature) == (folder, "slow", 1.62, 0.0)
    assert datasheet.log_figure(folder, "first_sample_us") == pytest.approx(2.4696)


def test_run_folder_is_chosen_by_temperature(tmp_path):
    cold = run_folder(tmp_path)
    hot = tmp_path / "spec" / "wake" / "slow_temp_105"
    hot.mkdir()
    (hot / "wake_waves.txt").write_text("time\n")
    (hot / "run.sp").write_text("title\n.temp 105\n.param vdd=1.62\n")
    (hot / "run.log").write_text("first_sample_us = 2.4156\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.find_run(tmp_path, "wake", "wake_waves.txt")
    assert datasheet.find_run(tmp_path, "wake", "wake_waves.txt", temperature=0.0).folder == cold
    assert datasheet.find_run(tmp_path, "wake", "wake_waves.txt", temperature=105.0).folder == hot


def test_command_bench_folder_gives_its_header_and_log(tmp_path):
    folder = tmp_path / "spec" / "model_sine" / "slow"
    folder.mkdir(parents=True)
    (folder / datasheet.MODEL_SINE_RECORD).write_text("128\n")
    (folder / "header.spice").write_text(".lib sky130.lib.spice ss\n.temp 0\n.param vdd=1.62\n")
    (folder / "command.log").write_text("sndr_db = 46.45\nsfdr_db = 51.27\n")
    run = datasheet.find_run(tmp_path, "model_sine", datasheet.MODEL_SINE_RECORD)
    assert (run.corner, run.supply, run.temperature) == ("slow", 1.62, 0.0)
    assert run.log == folder / "command.log"
    assert datasheet.log_figure(folder, "sndr_db") == pytest.approx(46.45)


def test_given_run_at_another_corner_is_refused(tmp_path):
    folder = tmp_path / "spec" / "powerdown" / "typical"
    folder.mkdir(parents=True)
    (folder / "powerdown_waves.txt").write_text("time\n")
    (folder / "run.sp").write_text("title\n.temp 27\n.param vdd=1.8\n")
    (folder / "run.log").write_text("supply_current_ua = 0.1\n")
    args = argparse.Namespace(run=tmp_path, run_name="test run")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bench_run(args, "powerdown", "powerdown_waves.txt", "fast")


def test_caption_names_view_bench_conditions_and_run(tmp_path):
    folder = run_folder(tmp_path)
    run = datasheet.find_run(tmp_path, "wake", "wake_waves.txt")
    run.name = "test run"
    caption = run.caption(datasheet.TRANSISTOR_VIEW, "wake")
    assert caption.startswith(datasheet.TRANSISTOR_VIEW)
    assert "wake bench, slow, 1.62 V, 0 C; test run, spec/wake/slow_temp_0" in caption
    assert folder.name in caption


def test_run_folder_refuses_two_supplies(tmp_path):
    run_folder(tmp_path, deck=".temp 0.0\n.param vdd=1.98\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.find_run(tmp_path, "wake", "wake_waves.txt")


def test_run_folder_refuses_a_missing_record(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.find_run(tmp_path, "wake", "wake_waves.txt")


def test_log_figure_refuses_a_missing_line(tmp_path):
    folder = run_folder(tmp_path, log="first_code = 240\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_figure(folder, "first_sample_us")


# ------------------------------------------------------------------------------
# Model records
# ------------------------------------------------------------------------------
def coherent_sine(count=1024, cycles=449, amplitude=120.0):
    n = np.arange(count)
    return np.clip(np.floor(128 + amplitude * np.sin(2 * np.pi * cycles * n / count)), 0, 255).astype(int)


def test_codes_are_read_one_a_line(tmp_path):
    record = tmp_path / "codes.txt"
    record.write_text("\n".join(str(code) for code in coherent_sine()) + "\n")
    assert list(datasheet.read_codes(record)) == list(coherent_sine())


@pytest.mark.parametrize("text", ["12\n13 14\n", "12\n1.5\n", "12\n256\n", "12\nx\n"])
def test_codes_refuse_garbled_lines(tmp_path, text):
    record = tmp_path / "codes.txt"
    record.write_text(text * 40)
    with pytest.raises(RecordError):
        datasheet.read_codes(record)


def test_codes_refuse_a_missing_or_short_record(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_codes(tmp_path / "absent.txt")
    record = tmp_path / "codes.txt"
    record.write_text("128\n" * 10)
    with pytest.raises(RecordError):
        datasheet.read_codes(record)


def test_spectrum_puts_a_full_scale_sine_at_0_dbfs():
    count, cycles = 1024, 101
    n = np.arange(count)
    level = datasheet.spectrum_dbfs(128 * np.sin(2 * np.pi * cycles * n / count))
    assert level[cycles] == pytest.approx(0.0, abs=1e-6)
    # half amplitude is 6 dB down, so a factor of 2 shows
    level = datasheet.spectrum_dbfs(64 * np.sin(2 * np.pi * cycles * n / count))
    assert level[cycles] == pytest.approx(-6.02, abs=0.01)


def agreement_rows(differences=None):
    differences = differences or {}
    rows = [" ".join(datasheet.AGREEMENT_COLUMNS)]
    for corner in datasheet.AGREEMENT_CORNERS:
        for conversion in range(datasheet.AGREEMENT_CONVERSIONS):
            transistor = 100 + 5 * conversion
            model = transistor + differences.get((corner, conversion), 0)
            rows.append(f"{corner} {conversion} {transistor} {model}")
    return rows


def test_agreement_finds_the_worst_difference_in_both_orders(tmp_path):
    table = tmp_path / "agreement.txt"
    table.write_text("\n".join(agreement_rows({("typical", 3): 1, ("slow", 7): -2})) + "\n")
    assert datasheet.worst_disagreement(datasheet.read_agreement(table)) == ("slow", 7, -2)
    table.write_text("\n".join(agreement_rows({("typical", 3): 2, ("slow", 7): -1})) + "\n")
    assert datasheet.worst_disagreement(datasheet.read_agreement(table)) == ("typical", 3, 2)


def test_agreement_refuses_a_missing_corner_or_row(tmp_path):
    table = tmp_path / "agreement.txt"
    rows = agreement_rows()
    table.write_text("\n".join(row for row in rows if not row.startswith("fast")) + "\n")
    with pytest.raises(RecordError):
        datasheet.read_agreement(table)
    table.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(RecordError):
        datasheet.read_agreement(table)


def test_agreement_refuses_a_garbled_table(tmp_path):
    table = tmp_path / "agreement.txt"
    rows = agreement_rows()
    rows[5] = rows[5] + " 7"
    table.write_text("\n".join(rows) + "\n")
    with pytest.raises(RecordError):
        datasheet.read_agreement(table)
    with pytest.raises(RecordError):
        datasheet.read_agreement(tmp_path / "absent.txt")


def test_agreement_counts_differing_conversions_by_corner(tmp_path):
    table = tmp_path / "agreement.txt"
    table.write_text("\n".join(agreement_rows({("slow", 0): 1, ("slow", 15): -1, ("fast", 4): 2})) + "\n")
    summary = datasheet.corner_disagreement(datasheet.read_agreement(table))
    assert summary == {"typical": (0, 0), "slow": (2, 1), "fast": (1, 2)}


def model_run_folder(out, sine, ramp, printed=None):
    """A model_sine run as the command bench leaves it, printing the figures of its records."""
    folder = out / "spec" / "model_sine" / "slow"
    folder.mkdir(parents=True)
    (folder / datasheet.MODEL_SINE_RECORD).write_text("".join(f"{code}\n" for code in sine))
    (folder / datasheet.MODEL_RAMP_RECORD).write_text("".join(f"{code}\n" for code in ramp))
    (folder / "header.spice").write_text(".temp 0\n.param vdd=1.62\n")
    spectrum = analyse(sine)
    linearity = code_density(ramp, 8, stimulus="ramp")
    figures = {"sndr_db": spectrum.sndr_db, "sfdr_db": spectrum.sfdr_db,
               "inl_lsb": linearity.worst_inl, "dnl_lsb": linearity.worst_dnl}
    figures.update(printed or {})
    (folder / "command.log").write_text("".join(f"{name} = {value:.4g}\n" for name, value in figures.items()))
    return folder


def uneven_ramp():
    widths = np.full(256, 16)
    widths[100], widths[101] = 24, 8
    return np.repeat(np.arange(256), widths)


def test_model_curves_are_drawn_from_a_given_run(tmp_path, capsys):
    model_run_folder(tmp_path / "run", coherent_sine(), uneven_ramp())
    status = datasheet.main(["--parts", "spectrum", "linearity", "--run", str(tmp_path / "run"),
                             "--run-name", "test run", "--out", str(tmp_path / "png")])
    assert status == 0
    printed = capsys.readouterr().out
    assert "worst_dnl_lsb = 0.500" in printed
    assert sorted(png.name for png in (tmp_path / "png").glob("*.png")) == [
        "datasheet_linearity.png", "datasheet_spectrum.png"]


def test_model_curves_refuse_a_record_the_bench_did_not_judge(tmp_path, capsys):
    model_run_folder(tmp_path / "run", coherent_sine(), uneven_ramp(), printed={"sndr_db": 49.0, "inl_lsb": 0.05})
    status = datasheet.main(["--parts", "spectrum", "linearity", "--run", str(tmp_path / "run"),
                             "--out", str(tmp_path / "png")])
    assert status == 1
    assert "not drawn: spectrum linearity" in capsys.readouterr().err
    assert not (tmp_path / "png").exists()


def test_model_parts_fail_without_their_inputs(tmp_path, capsys):
    status = datasheet.main(["--parts", "spectrum", "linearity", "agreement", "--run", str(tmp_path),
                             "--agreement", str(tmp_path / "absent.txt"), "--out", str(tmp_path)])
    assert status == 1
    assert "not drawn: spectrum linearity agreement" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------
def test_pictures_stay_small(tmp_path):
    waves = wake_waves(wake_record(tmp_path / "wake_waves.txt", [238, 240, 240, 241]))
    datasheet.plot_wake(waves, datasheet.wake_figures(waves, SUPPLY, RELEASE), "test", tmp_path / "wake.png")
    waves = powerdown_waves(powerdown_record(tmp_path / "powerdown_waves.txt"))
    datasheet.plot_powerdown(waves, datasheet.powerdown_figures(waves, SUPPLY), "test", tmp_path / "pd.png")
    datasheet.plot_spectrum(coherent_sine(), "test", tmp_path / "spectrum.png")
    ramp = np.repeat(np.arange(256), 16)
    datasheet.plot_linearity(ramp, "test", tmp_path / "linearity.png")
    table = tmp_path / "agreement.txt"
    table.write_text("\n".join(agreement_rows({("fast", 2): 1})) + "\n")
    datasheet.plot_agreement(datasheet.read_agreement(table), "test", tmp_path / "agreement.png")
    for png in tmp_path.glob("*.png"):
        assert 0 < png.stat().st_size < PNG_LIMIT, png.name
    assert len(list(tmp_path.glob("*.png"))) == 5
