import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ffe_delay  # noqa: E402

UI = 500e-12
PATTERN = [1, 1, 1, 0, 1, 0, 0]
TIMING = {"lead": 2e-9, "guard": 1.5e-9, "period": 3.5e-9, "window": 5.25e-9, "codes": 8}
FINE = 1e-12


def chain_input(stop):
    """The repeated pattern through two 200 ps poles, on a 1 ps grid from -2 ns."""
    time = np.arange(-2e-9, stop, FINE)
    bit = np.floor(time / UI).astype(int) % len(PATTERN)
    level = np.where(np.array(PATTERN)[bit] == 1, 0.08, -0.08)
    out = np.empty_like(level)
    first, second, alpha = 0.0, 0.0, FINE / 200e-12
    for index, value in enumerate(level):
        first += alpha * (value - first)
        second += alpha * (first - second)
        out[index] = second
    return time, out


def build(delays_ps, gains=None, sign=1.0, step=20e-12):
    """Chain input and output on a simulator-like grid, each code's output the input delayed."""
    codes = len(delays_ps)
    stop = TIMING["lead"] + codes * TIMING["window"]
    fine_time, fine_in = chain_input(stop + 1e-9)
    gains = np.full(codes, 0.9) if gains is None else np.asarray(gains)
    rng = np.random.default_rng(7)
    time = np.cumsum(np.concatenate([[0.0], step * (0.6 + 0.8 * rng.random(int(stop / step) + 20))]))
    time = time[time <= stop]
    chain_in = 1.44 + np.interp(time, fine_time, fine_in)
    chain_out = np.full_like(time, 1.63)
    for code in range(codes):
        start = TIMING["lead"] + code * TIMING["window"]
        inside = (time >= start) & (time < start + TIMING["window"])
        delayed = np.interp(time[inside] - delays_ps[code] * 1e-12, fine_time, fine_in)
        chain_out[inside] += sign * gains[code] * delayed + 0.003 * code
        # a switching glitch inside the guard must not reach the fit
        glitch = inside & (time < start + 0.3e-9)
        chain_out[glitch] += 0.2
    return time, chain_in, chain_out


def waves(delays_ps, **kwargs):
    time, chain_in, chain_out = build(delays_ps, **kwargs)
    return time, chain_in - 1.44, chain_out - 1.63


def figures(codes=8):
    values = {}
    for code in range(codes):
        values[f"delay_ac_ps_code{code}"] = 200.0 + 55 * code
        values[f"boost_db_code{code}"] = 10.0 + 0.1 * code
        values[f"boost_047_db_code{code}"] = 6.5 + 0.1 * code
        values[f"chain_loss_db_code{code}"] = 5.0 + 0.5 * code
    return values


def test_known_delays_and_gains():
    # fractional picoseconds, so the parabola through the best shifts is exercised
    delays = 250.4 + 60.3 * np.arange(8)
    gains = 0.95 - 0.03 * np.arange(8)
    found, fitted = ffe_delay.analyse(*waves(delays, gains=gains), TIMING)
    assert np.max(np.abs(found - delays)) < 0.2
    assert np.max(np.abs(fitted / gains - 1)) < 0.01

    result = ffe_delay.summary(found, fitted, figures())
    assert result["dly_code_500"] == 4
    assert abs(result["delay_ps"] - 491.6) < 0.2
    assert abs(result["delay_step_min_ps"] - 60.3) < 0.3
    assert abs(result["delay_min_ps"] - 250.4) < 0.2 and abs(result["delay_max_ps"] - 672.5) < 0.2
    assert result["boost_db"] == pytest.approx(10.4)
    assert result["delay_ac_ps"] == pytest.approx(420.0)


def test_trim_running_backwards():
    delays = 670.0 - 60.0 * np.arange(8)
    found, fitted = ffe_delay.analyse(*waves(delays), TIMING)
    result = ffe_delay.summary(found, fitted, figures())
    assert result["dly_code_500"] == 3
    assert result["delay_step_min_ps"] < -59
    assert result["delay_min_ps"] < 251


def test_nearest_code_either_side():
    below = [300, 360, 420, 470, 520, 580, 640, 700]
    above = [300, 360, 420, 480, 530, 580, 640, 700]
    assert ffe_delay.nearest(below) == 4
    assert ffe_delay.nearest(above) == 3
    assert ffe_delay.nearest([480, 530]) == 0
    assert ffe_delay.nearest([530, 480]) == 1
    assert ffe_delay.nearest([480, 520]) == 0


@pytest.mark.parametrize("small", [1, 5])
def test_smallest_and_largest_step(small):
    steps = np.full(7, 60.0)
    steps[small] = 20.0
    steps[6 - small] = 90.0
    delays = np.concatenate([[250.0], 250.0 + np.cumsum(steps)])
    result = ffe_delay.summary(delays, np.full(8, 0.9), figures())
    assert result["delay_step_min_ps"] == pytest.approx(20.0)
    assert result["delay_step_max_ps"] == pytest.approx(90.0)


def test_inverted_output_fails():
    with pytest.raises(ffe_delay.MeasurementError, match="runs against"):
        ffe_delay.analyse(*waves(250.0 + 60.0 * np.arange(8), sign=-1.0), TIMING)


def test_swapped_input_and_output_fail():
    time, chain_in, chain_out = waves(250.0 + 60.0 * np.arange(8))
    with pytest.raises(ffe_delay.MeasurementError):
        ffe_delay.analyse(time, chain_out, chain_in, TIMING)


def test_flat_input_fails():
    time, chain_in, chain_out = waves(250.0 + 60.0 * np.arange(8))
    with pytest.raises(ffe_delay.MeasurementError, match="no data"):
        ffe_delay.analyse(time, np.zeros_like(chain_in), chain_out, TIMING)


def write_run(folder, delays_ps, log=None, timing=None):
    time, chain_in, chain_out = build(delays_ps)
    with open(folder / "ffe_delay_wave.txt", "w") as handle:
        handle.write(" time v(xffe.xp) v(xffe.xn) v(xffe.dp) v(xffe.dn)\n")
        for row in zip(time, chain_in, np.full_like(time, 1.44), chain_out, np.full_like(time, 1.63)):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    timing = TIMING if timing is None else timing
    (folder / "ffe_delay_timing.txt").write_text("".join(f"{name} = {value}\n" for name, value in timing.items()))
    lines = ["Circuit: boulder-rx receive ffe", "idd_ma = 3.1"]
    lines += [f"{name} = {value}" for name, value in (figures() if log is None else log).items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_main_prints_the_chosen_code(tmp_path, capsys):
    write_run(tmp_path, 250.0 + 60.0 * np.arange(8))
    assert ffe_delay.main(["ffe_delay", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert printed["dly_code_500"] == "4"
    assert abs(float(printed["delay_ps_code7"]) - 670) < 0.5
    assert float(printed["boost_db"]) == pytest.approx(10.4)
    assert float(printed["chain_loss_db"]) == pytest.approx(7.0)
    assert (tmp_path / "ffe_delay.csv").read_text().count("\n") == 9


@pytest.mark.parametrize("damage", ["no_wave", "no_timing", "no_log", "garbled_wave", "short_timing",
                                    "missing_figure", "bad_timing_line"])
def test_damaged_run_fails(tmp_path, capsys, damage):
    log = figures()
    if damage == "missing_figure":
        del log["boost_db_code5"]
    timing = dict(TIMING)
    if damage == "short_timing":
        del timing["guard"]
    write_run(tmp_path, 250.0 + 60.0 * np.arange(8), log=log, timing=timing)
    if damage == "no_wave":
        os.remove(tmp_path / "ffe_delay_wave.txt")
    if damage == "no_timing":
        os.remove(tmp_path / "ffe_delay_timing.txt")
    if damage == "no_log":
        os.remove(tmp_path / "run.log")
    if damage == "garbled_wave":
        (tmp_path / "ffe_delay_wave.txt").write_text(" time v(xffe.xp)\n1.0 2.0\nnan text\n")
    if damage == "bad_timing_line":
        with open(tmp_path / "ffe_delay_timing.txt", "a") as handle:
            handle.write("window is five\n")
    assert ffe_delay.main(["ffe_delay", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "ffe_delay:" in captured.err


def test_no_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ffe_delay.main(["ffe_delay"]) == 2
