import shutil

import numpy as np
import pytest

from beicor import plots
from conftest import CASES

RUN = CASES / "plots"
TRIM = RUN / "spec" / "trim" / "tt_27C_1v20"
PSRR = RUN / "spec" / "psrr" / "tt_27C_1v20"
NOISE = RUN / "spec" / "noise" / "tt_27C_1v20"
STARTUP = RUN / "spec" / "startup" / "tt_27C_1v20"


def copy(folder, tmp_path):
    return shutil.copytree(folder, tmp_path / folder.parent.name / folder.name)


# known tables

def test_trimmed_sweep_joins_cold_and_hot_in_order():
    temps, vref = plots.trimmed_sweep(TRIM, "high")
    assert list(temps) == [-20, 0, 20, 40, 70, 100]
    assert vref == pytest.approx([0.5, 0.49995, 0.4999, 0.49985, 0.49975, 0.4996])
    temps, vref = plots.trimmed_sweep(TRIM, "low")
    assert vref[0] == pytest.approx(0.25001)
    assert vref[-1] == pytest.approx(0.24992)


def test_samples_in_numeric_order():
    folders = plots.sample_folders([RUN], "trim", "tt_27C_1v20")
    assert [folder.name for folder in folders] == [f"tt_27C_1v20_sample_{number}" for number in (1, 2, 10)]
    _, vref = plots.trimmed_sweep(folders[-1], "high")
    assert vref[0] == pytest.approx(0.5005)
    with pytest.raises(plots.PlotError, match="no trim samples at ss_m20C_1v14"):
        plots.sample_folders([RUN], "trim", "ss_m20C_1v14")


def test_trim_transfer_from_known_taps():
    # taps fall by 0.4 mV a code from 64 mV, so tap 16 over tap 0 is 0.9 and over tap 31 is
    # 57.6 / 51.6; half of the output follows I_P (share 0.51)
    predicted, measured = plots.trim_transfer(TRIM)
    assert predicted["high"][16] == pytest.approx(0.5)
    assert predicted["high"][0] == pytest.approx(0.5 * (0.49 + 0.51 * 0.9))
    assert predicted["high"][31] == pytest.approx(0.5 * (0.49 + 0.51 * 57.6 / 51.6))
    assert predicted["low"][0] == pytest.approx(0.25 * (0.49 + 0.51 * 0.9))
    assert measured["high"] == pytest.approx({15: 0.4985, 16: 0.5, 17: 0.5015})
    assert measured["low"] == pytest.approx({15: 0.24925, 16: 0.25})


def test_taps_from_the_ramp_retry_first(tmp_path):
    folder = copy(TRIM, tmp_path)
    (folder / "taps.log").rename(folder / "taps_16.log")
    predicted, _ = plots.trim_transfer(folder)
    assert predicted["high"][0] == pytest.approx(0.5 * (0.49 + 0.51 * 0.9))
    text = (folder / "taps_16.log").read_text()
    (folder / "taps_16.log").write_text(text.replace("search 16 0.5 0.0576", "search 16 0.41 0.0004"))
    (folder / "taps_ramp16.log").write_text(text.replace("search 16 0.5 ", "search 16 0.502 "))
    predicted, measured = plots.trim_transfer(folder)
    assert measured["high"][16] == pytest.approx(0.502)
    assert predicted["high"][0] == pytest.approx(0.502 * (0.49 + 0.51 * 0.9))


def test_psrr_and_noise_sweeps():
    frequencies, curves = plots.psrr_sweep(PSRR)
    assert list(frequencies) == [10, 100, 1e3, 1e4, 1e5]
    assert curves["high"][2] == 66.0
    assert curves["low"][2] == pytest.approx(74.1)
    frequencies, curves = plots.noise_sweep(NOISE)
    assert curves["high"] == pytest.approx([4.0, 1.5, 0.87, 0.2])
    assert curves["low"] == pytest.approx([2.0, 0.8, 0.46, 0.1])


def test_startup_waveform_columns():
    time, string, e, vref = plots.startup_waveform(STARTUP)
    assert time[-1] == pytest.approx(60e-6)
    assert string[-1] == pytest.approx(0.06)
    assert e[-1] == pytest.approx(0.57)
    assert vref[-1] == pytest.approx(0.5)


def test_every_picture_from_the_cases(tmp_path):
    assert plots.main(["--run", str(RUN), "--corners", "tt_27C_1v20", "--out", str(tmp_path)]) == 0
    for name in plots.PLOTS:
        picture = tmp_path / f"{name}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size < plots.LARGEST_BYTES


# missing and garbled input

def test_missing_sweep_fails(tmp_path):
    folder = copy(TRIM, tmp_path)
    (folder / "hot_low.txt").unlink()
    plots.trimmed_sweep(folder, "high")
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.trimmed_sweep(folder, "low")


def test_missing_corner_fails(tmp_path):
    assert plots.main(["--run", str(RUN), "--out", str(tmp_path), "--only", "psrr"]) == 1
    with pytest.raises(plots.PlotError, match="ss_m20C_1v14"):
        plots.corner_folder([RUN], "psrr", "ss_m20C_1v14")


def test_corner_from_the_first_run_that_holds_it(tmp_path):
    other = tmp_path / "other"
    shutil.copytree(PSRR, other / "spec" / "psrr" / "ss_m20C_1v14")
    assert plots.corner_folder([RUN, other], "psrr", "tt_27C_1v20") == PSRR
    assert plots.corner_folder([RUN, other], "psrr", "ss_m20C_1v14") == other / "spec" / "psrr" / "ss_m20C_1v14"
    assert plots.corner_folder([other, RUN], "psrr", "tt_27C_1v20") == PSRR


def test_missing_run_fails(tmp_path):
    assert plots.main(["--run", str(tmp_path / "none"), "--out", str(tmp_path)]) == 1
    assert not list(tmp_path.glob("*.png"))


def test_garbled_and_nan_lines_fail():
    with pytest.raises(plots.PlotError, match="line 2: not a number"):
        plots.read_table(CASES / "plots_garbled.txt", 3)
    with pytest.raises(plots.PlotError, match="line 2: not a finite number"):
        plots.read_table(CASES / "plots_nan.txt", 3)
    with pytest.raises(plots.PlotError, match="columns"):
        plots.read_table(CASES / "plots_nan.txt", 2)


def test_low_current_point_fails(tmp_path):
    folder = copy(TRIM, tmp_path)
    text = (folder / "hot_high.txt").read_text().replace("6.9000000000e-02", "4.0000000000e-04")
    (folder / "hot_high.txt").write_text(text)
    with pytest.raises(plots.PlotError, match="working state at 70 C"):
        plots.trimmed_sweep(folder, "high")


def test_sweep_short_of_the_range_fails(tmp_path):
    folder = copy(TRIM, tmp_path)
    lines = (folder / "hot_high.txt").read_text().splitlines()
    (folder / "hot_high.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(plots.PlotError, match="-20 to 70 C only"):
        plots.trimmed_sweep(folder, "high")


def test_garbled_taps_fail(tmp_path):
    folder = copy(TRIM, tmp_path)
    text = (folder / "taps.log").read_text().replace("0.0600", "0.06x0")
    (folder / "taps.log").write_text(text)
    with pytest.raises(plots.PlotError, match="unreadable tap voltage"):
        plots.trim_transfer(folder)
    lines = [line for line in text.splitlines() if not line.startswith("taps")]
    (folder / "taps.log").write_text("\n".join(lines))
    with pytest.raises(plots.PlotError, match="no single complete line"):
        plots.trim_transfer(folder)


def test_garbled_search_line_fails(tmp_path):
    folder = copy(TRIM, tmp_path)
    (folder / "search_low_0_16.log").write_text("search 16 0.25 0.0576 8.0 1.0\nsearch 15 0.2492?5 0.0590 7.99 1.0\n")
    with pytest.raises(plots.PlotError, match="search_low_0_16.log: unreadable search line"):
        plots.trim_transfer(folder)


def test_untrimmed_point_in_the_low_current_state_fails(tmp_path):
    folder = copy(TRIM, tmp_path)
    text = (folder / "taps.log").read_text().replace("search 16 0.5 0.0576", "search 16 0.5 0.0004")
    (folder / "taps.log").write_text(text)
    with pytest.raises(plots.PlotError, match="not in the working state"):
        plots.trim_transfer(folder)


def test_sweep_off_its_printed_figure_fails(tmp_path):
    folder = copy(PSRR, tmp_path)
    (folder / "command.log").write_text("psrr_db = 60.0\npsrr_db = 74.1\n")
    with pytest.raises(plots.PlotError, match="printed 60.00 dB"):
        plots.psrr_sweep(folder)
    (folder / "command.log").write_text("psrr: the 0.50 V range is not in its working state\n")
    with pytest.raises(plots.PlotError, match="no psrr_db"):
        plots.psrr_sweep(folder)
    folder = copy(NOISE, tmp_path)
    (folder / "command.log").write_text("density_uv = 0.46\ndensity_uv = 0.87\n")
    with pytest.raises(plots.PlotError, match="0.50 V range reads 0.8700"):
        plots.noise_sweep(folder)


def test_falling_time_fails(tmp_path):
    folder = copy(STARTUP, tmp_path)
    path = folder / "ramp_10u" / "case.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[2], lines[1], lines[3]]) + "\n")
    with pytest.raises(plots.PlotError, match="time does not rise"):
        plots.startup_waveform(folder)


def test_interpolation_in_log_frequency():
    frequencies = np.array([100.0, 10e3])
    assert plots.at_frequency(frequencies, np.array([60.0, 40.0]), 1e3) == pytest.approx(50.0)
    with pytest.raises(plots.PlotError, match="misses"):
        plots.at_frequency(frequencies, np.array([60.0, 40.0]), 20e3)
