import cmath
import math
import pathlib
import shutil

import pytest

from doc import datasheet_plots

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"


def test_threshold_errors_by_corner_in_sample_order():
    errors = datasheet_plots.threshold_errors(CASES / "run")
    assert errors == {"tt": [0.1, -0.2, 0.4], "slow": [1.0, 1.2, 0.8], "fast": [-0.5, -0.3, -0.7]}


def test_spread_known_answer():
    mean, sigma, low, high = datasheet_plots.spread([1.0, 1.2, 0.8])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.2)
    assert (low, high) == (pytest.approx(0.4), pytest.approx(1.6))


def broken_run(tmp_path, sample, text):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "threshold" / sample / "command.log").write_text(text)
    return run


@pytest.mark.parametrize("text", ["no DOUT bracket\n", "error_pct = 1.2.3\n", "error_pct = nan\n",
                                  "error_pct = 0.1\nerror_pct = 0.2\n"])
def test_threshold_garbled_log_fails(tmp_path, text):
    run = broken_run(tmp_path, "slow_sample_2", text)
    with pytest.raises(ValueError, match="slow_sample_2"):
        datasheet_plots.threshold_errors(run)


def test_threshold_missing_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_plots.threshold_errors(tmp_path)

    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "threshold" / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(FileNotFoundError, match="tt_sample_3"):
        datasheet_plots.threshold_errors(run)

    shutil.rmtree(run / "spec" / "threshold" / "tt_sample_3")
    shutil.rmtree(run / "spec" / "threshold" / "fast_sample_2")
    with pytest.raises(ValueError, match="fast samples are not numbered"):
        datasheet_plots.threshold_errors(run)

    for sample in (1, 3):
        shutil.rmtree(run / "spec" / "threshold" / f"fast_sample_{sample}")
    with pytest.raises(FileNotFoundError, match="no fast samples"):
        datasheet_plots.threshold_errors(run)


def test_wrdata_known_columns():
    table = datasheet_plots.read_wrdata(CASES / "wrdata.txt", ["time", "v(dout)"])
    assert table["time"] == [0.0, 5e-12, 1e-9]
    assert table["v(dout)"] == [1.610862e-04, -2.5e-03, 1.1998]


def test_wrdata_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="line 3"):
        datasheet_plots.read_wrdata(CASES / "wrdata_short.txt", ["time"])
    with pytest.raises(ValueError, match="v\\(lat\\)"):
        datasheet_plots.read_wrdata(CASES / "wrdata.txt", ["time", "v(lat)"])
    with pytest.raises(FileNotFoundError):
        datasheet_plots.read_wrdata(tmp_path / "read_1.05.txt", ["time"])
    (tmp_path / "empty.txt").write_text(" time  v(dout)\n")
    with pytest.raises(ValueError, match="no data"):
        datasheet_plots.read_wrdata(tmp_path / "empty.txt", ["time"])


def two_pole_loop(unity_hz, second_pole_hz):
    frequency = [10 ** (4 + step / 40) for step in range(201)]
    gain = [unity_hz / (1j * f) / (1 + 1j * f / second_pole_hz) for f in frequency]
    gain_db = [20 * math.log10(abs(value)) for value in gain]
    phase_deg = [math.degrees(cmath.phase(value)) for value in gain]
    return frequency, gain_db, phase_deg


def test_loop_margin_known_answer():
    # an integrator with a second pole at its own unity gain crosses at x = sqrt((sqrt(5) - 1) / 2)
    # of that frequency, with 90 - atan(x) degrees of margin
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    ugf, margin = datasheet_plots.loop_margin(*two_pole_loop(40e6, 40e6))
    assert ugf == pytest.approx(x * 40e6, rel=0.005)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)

    ugf, margin = datasheet_plots.loop_margin(*two_pole_loop(40e6, 400e6))
    assert ugf == pytest.approx(40e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.2)


def test_loop_margin_takes_the_first_fall():
    frequency = [1e5, 1e6, 1e7, 1e8, 1e9]
    gain_db = [-3.0, 6.0, -6.0, 1.0, -20.0]
    phase_deg = [0.0, -80.0, -120.0, -200.0, -250.0]
    ugf, margin = datasheet_plots.loop_margin(frequency, gain_db, phase_deg)
    assert ugf == pytest.approx(10 ** 6.5)
    assert margin == pytest.approx(80.0)


def test_loop_margin_without_a_crossing_fails():
    with pytest.raises(ValueError, match="0 dB"):
        datasheet_plots.loop_margin([1e6, 1e7], [20.0, 10.0], [-90.0, -100.0])


def test_bounce_runs_known_answer():
    runs = datasheet_plots.bounce_runs(CASES / "bounce")
    assert list(runs) == ["tt", "fast"]
    tt = runs["tt"]
    assert tt[("phf", "rise")] == [(0.0, 1.1), (2.0, 0.6), (4.0, 0.3)]
    assert tt[("phf", "fall")] == [(0.0, -0.9), (2.0, -0.5)]
    assert tt[("lat", "fall")] == [(0.0, -0.2)]
    assert runs["fast"] == {("phf", "rise"): [(0.0, 1.4)], ("lat", "fall"): [(1.5, -0.25)]}


def test_bounce_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no bounce run"):
        datasheet_plots.bounce_runs(tmp_path)
    with pytest.raises(FileNotFoundError, match="no bounce run"):
        datasheet_plots.bounce_runs(tmp_path / "bounce")


@pytest.mark.parametrize("name, message", [("bounce_garbled.csv", "window 'pfh'"),
                                           ("bounce_number.csv", "not a number"),
                                           ("bounce_twice.csv", "twice")])
def test_bounce_garbled_file_fails(tmp_path, name, message):
    shutil.copy(CASES / name, tmp_path / "tt.csv")
    with pytest.raises(ValueError, match=message):
        datasheet_plots.bounce_runs(tmp_path)


def test_bounce_wrong_header_or_empty_fails(tmp_path):
    with pytest.raises(ValueError, match="header"):
        datasheet_plots.bounce_runs(CASES / "bounce_header")
    (tmp_path / "slow.csv").write_text("window,polarity,edge_ns,shift_pct\n")
    with pytest.raises(ValueError, match="no rows"):
        datasheet_plots.bounce_runs(tmp_path)


def test_recorded_commit_known_answer(tmp_path):
    (tmp_path / "commit").write_text("cc4bf8e\n")
    assert datasheet_plots.recorded_commit(tmp_path) == "commit cc4bf8e"
    (tmp_path / "commit").write_text("cc4bf8e\nchanged\n")
    assert datasheet_plots.recorded_commit(tmp_path) == "commit cc4bf8e with changes"


def test_recorded_commit_missing_or_garbled_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_plots.recorded_commit(tmp_path)
    for text in ["", "not-a-hash\n", "cc4bf8e\nsomething\n"]:
        (tmp_path / "commit").write_text(text)
        with pytest.raises(ValueError):
            datasheet_plots.recorded_commit(tmp_path)
