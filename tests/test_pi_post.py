import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pi_post  # noqa: E402

PERIOD = 1e-9
T0 = 6e-9
TW = 3e-9
VDD = 1.8
DT = 2e-12
CODES = np.arange(64)
TIMING = "t0 = 6e-9\ntw = 3e-9\nvdd = 1.8\nperiods = 2\n"


def square(time, delay, duty=0.5, low=0.0, high=VDD, ramp=0.02):
    # linear edges centred on the ideal crossings, so interpolated crossings are exact
    phase = ((time - delay) / PERIOD + ramp / 2) % 1.0
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - duty) / ramp, 0, 1)
    return low + (high - low) * (rising - falling)


def build(data_deg, edge_deg=None, delay_to_source=1.025e-9, duty=None, edge_duty=None):
    """ckd at data_deg[code] and cke at edge_deg[code + 16] after the source edge in each window."""
    time = np.arange(0, T0 + 64 * TW, DT)
    source = square(time, delay_to_source, low=1.1, high=1.7)
    ckd = np.zeros_like(time)
    cke = np.zeros_like(time)
    duty = np.full(64, 0.5) if duty is None else duty
    edge_duty = np.full(64, 0.5) if edge_duty is None else edge_duty
    edge_deg = ideal(data_deg[0] + 90 - 16 * 5.625) if edge_deg is None else edge_deg
    for code in range(64):
        window = (time >= T0 + code * TW) & (time < T0 + (code + 1) * TW)
        delay = delay_to_source + data_deg[code] / 360 * PERIOD
        edge_delay = delay_to_source + edge_deg[(code + 16) % 64] / 360 * PERIOD
        ckd[window] = square(time[window], delay, duty[code])
        cke[window] = square(time[window], edge_delay, edge_duty[(code + 16) % 64])
    return time, source, ckd, cke


def ideal(offset=100.0):
    return offset + 5.625 * CODES


def edge_ideal(offset=100.0):
    return ideal(offset + 90 - 16 * 5.625)


def bend(degrees):
    return degrees * np.sin(2 * np.pi * CODES / 32)


def run(data_deg, edge_deg=None, **kwargs):
    time, source, ckd, cke = build(data_deg, edge_deg, **kwargs)
    return pi_post.analyse(time, source, ckd, cke, T0, TW, VDD)


def test_ideal_map():
    result = run(ideal())
    assert result["inl_deg"] < 0.5
    assert result["dnl_deg"] < 1.0
    assert result["duty_pct"] < 0.5
    assert abs(result["data_edge_deg"] - 90) < 0.5
    assert abs(result["delay_ps"] - 100 / 360 * 1000) < 2
    assert abs(result["edge_delay_ps"] - (100 + 90 - 16 * 5.625) / 360 * 1000) < 2
    assert abs(result["phase_deg"][63] - result["phase_deg"][0] - 63 * 5.625) < 0.5
    assert abs(result["edge_phase_deg"][63] - result["edge_phase_deg"][0] - 63 * 5.625) < 0.5


def test_known_inl_and_delay():
    phase = ideal(30.0) + 6.0 * np.sin(2 * np.pi * CODES / 16)
    result = run(phase)
    assert abs(result["inl_deg"] - 6.0) < 0.3
    assert abs(result["delay_ps"] - 30 / 360 * 1000) < 2


def test_data_bend_only():
    result = run(ideal() + bend(20.0), edge_ideal())
    assert abs(result["inl_data_deg"] - 20.0) < 0.3
    assert result["inl_edge_deg"] < 0.4
    assert abs(result["inl_deg"] - 20.0) < 0.3


def test_edge_bend_only():
    result = run(ideal(), edge_ideal() + bend(20.0))
    assert result["inl_data_deg"] < 0.4
    assert abs(result["inl_edge_deg"] - 20.0) < 0.3
    assert abs(result["inl_deg"] - 20.0) < 0.3
    assert abs(result["dnl_edge_deg"] - 20.0 * 2 * np.sin(np.pi / 32)) < 0.4


@pytest.mark.parametrize("data_bend, edge_bend", [(8.0, 12.0), (12.0, 8.0)])
def test_worst_of_both_either_order(data_bend, edge_bend):
    result = run(ideal() + bend(data_bend), edge_ideal() + bend(edge_bend))
    assert abs(result["inl_data_deg"] - data_bend) < 0.3
    assert abs(result["inl_edge_deg"] - edge_bend) < 0.3
    assert abs(result["inl_deg"] - 12.0) < 0.3


def test_edge_map_indexed_by_edge_code():
    # a dip at edge codes 40 to 43 sits in data windows 24 to 27
    edge = edge_ideal()
    edge[40:44] -= 10.0
    result = run(ideal(), edge)
    residual = result["edge_phase_deg"] - np.mean(result["edge_phase_deg"] - 5.625 * CODES) - 5.625 * CODES
    assert np.argmin(residual) in range(40, 44)


@pytest.mark.parametrize("which", ["data", "edge"])
def test_inl_below_the_line_only(which):
    # four codes 10 degrees low: the fitted line moves 0.625 degrees down, so every other code
    # sits 0.625 above it and the dip 9.375 below
    bent = ideal()
    bent[20:24] -= 10.0
    data, edge = (bent, edge_ideal()) if which == "data" else (ideal(), bent - ideal() + edge_ideal())
    result = run(data, edge)
    assert abs(result[f"inl_{which}_deg"] - 9.375) < 0.3
    assert abs(result["inl_deg"] - 9.375) < 0.3


@pytest.mark.parametrize("which", ["data", "edge"])
def test_dnl_short_step_only(which):
    # a slow climb of 1 degree a code over 8 codes and one step back of 8 degrees
    saw = np.zeros(64)
    saw[10:19] = np.arange(9)
    data, edge = (ideal() + saw, edge_ideal()) if which == "data" else (ideal(), edge_ideal() + saw)
    result = run(data, edge)
    assert abs(result[f"dnl_{which}_deg"] - 8.0) < 0.3
    assert abs(result["dnl_deg"] - 8.0) < 0.3


def test_quadrant_jump_fails_inl():
    phase = ideal()
    phase[16:32] += 90
    result = run(phase)
    assert result["inl_deg"] > 30
    assert result["dnl_deg"] > 80


def test_inverted_clock_moves_delay_half_period():
    time, source, ckd, cke = build(ideal())
    result = pi_post.analyse(time, source, VDD - ckd, cke, T0, TW, VDD)
    assert abs(result["delay_ps"] - (100 / 360 * 1000 + 500)) < 2
    assert abs(result["data_edge_deg"] - 270) < 0.5


def test_inverted_edge_clock_moves_spacing():
    time, source, ckd, cke = build(ideal())
    result = pi_post.analyse(time, source, ckd, VDD - cke, T0, TW, VDD)
    assert abs(result["data_edge_deg"] - 270) < 0.5
    assert abs(result["edge_delay_ps"] - ((100 + 90 - 16 * 5.625) / 360 * 1000 + 500)) < 2


def test_one_period_per_code():
    time, source, ckd, cke = build(ideal() + bend(10.0))
    result = pi_post.analyse(time, source, ckd, cke, T0, TW, VDD, periods=1)
    assert abs(result["inl_deg"] - 10.0) < 0.3
    with pytest.raises(pi_post.MeasurementError):
        pi_post.analyse(time, source, ckd, cke, T0, TW, VDD, periods=0)


@pytest.mark.parametrize("order", [(0.47, 0.52), (0.52, 0.47)])
def test_duty_worst_either_order(order):
    duty = np.full(64, 0.5)
    duty[10], duty[40] = order
    result = run(ideal(), duty=duty)
    assert abs(result["duty_pct"] - 3.0) < 0.3
    assert abs(result["duty_data_pct"] - 3.0) < 0.3
    assert result["duty_edge_pct"] < 0.3


@pytest.mark.parametrize("data_duty, edge_duty", [(0.48, 0.535), (0.535, 0.48)])
def test_duty_worst_of_both_clocks(data_duty, edge_duty):
    duty = np.full(64, 0.5)
    duty[7] = data_duty
    edge = np.full(64, 0.5)
    edge[33] = edge_duty
    result = run(ideal(), duty=duty, edge_duty=edge)
    assert abs(result["duty_data_pct"] - abs(data_duty - 0.5) * 100) < 0.3
    assert abs(result["duty_edge_pct"] - abs(edge_duty - 0.5) * 100) < 0.3
    assert abs(result["duty_pct"] - 3.5) < 0.3
    assert abs(result["edge_duty"][33] - edge_duty * 100) < 0.3


@pytest.mark.parametrize("order", [(80.0, 102.0), (102.0, 80.0)])
def test_data_edge_worst_either_order(order):
    edge = edge_ideal()
    edge[(5 + 16) % 64] += order[0] - 90
    edge[(50 + 16) % 64] += order[1] - 90
    result = run(ideal(), edge)
    assert abs(result["data_edge_deg"] - 102.0) < 1.0


def test_missing_files_fail(tmp_path):
    assert pi_post.main(["pi_post", str(tmp_path)]) != 0


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "pi_timing.txt").write_text(TIMING)
    (tmp_path / "pi_wave.txt").write_text("0 1 0 x\n1 2\n")
    assert pi_post.main(["pi_post", str(tmp_path)]) != 0


def test_timing_without_periods_fails(tmp_path):
    (tmp_path / "pi_timing.txt").write_text("t0 = 6e-9\ntw = 3e-9\nvdd = 1.8\n")
    with pytest.raises(pi_post.MeasurementError):
        pi_post.read_timing(str(tmp_path / "pi_timing.txt"))


def test_timing_read_back(tmp_path):
    (tmp_path / "pi_timing.txt").write_text("t0 = 6e-9\ntw = 3e-9\nvdd = 1.71\nperiods = 2\n")
    timing = pi_post.read_timing(str(tmp_path / "pi_timing.txt"))
    assert timing == {"t0": 6e-9, "tw": 3e-9, "vdd": 1.71, "periods": 2.0}


def test_timing_with_a_stray_line_fails(tmp_path):
    (tmp_path / "pi_timing.txt").write_text("t0 = 6e-9\ntw = 3e-9\nError: no such vector\nvdd = 1.8\nperiods = 2\n")
    with pytest.raises(pi_post.MeasurementError, match="unreadable"):
        pi_post.read_timing(str(tmp_path / "pi_timing.txt"))


def test_dead_clock_fails():
    time, source, ckd, cke = build(ideal())
    with pytest.raises(pi_post.MeasurementError):
        pi_post.analyse(time, source, np.zeros_like(ckd), cke, T0, TW, VDD)
    with pytest.raises(pi_post.MeasurementError):
        pi_post.analyse(time, source, ckd, np.zeros_like(cke), T0, TW, VDD)


def test_table_written(tmp_path):
    time, source, ckd, cke = build(ideal())
    data = np.column_stack([time, source, time, ckd, time, cke])
    np.savetxt(tmp_path / "pi_wave.txt", data)
    (tmp_path / "pi_timing.txt").write_text(TIMING)
    assert pi_post.main(["pi_post", str(tmp_path)]) == 0
    rows = (tmp_path / "pi_phase.csv").read_text().splitlines()
    assert len(rows) == 65
    assert abs(float(rows[17].split(",")[2]) - (100 + 16 * 5.625) / 360 * 1000) < 2
    assert abs(float(rows[17].split(",")[6]) - (100 + 90) / 360 * 1000) < 2


def sine_crossings(step):
    time = np.arange(0, 4 * PERIOD, step)
    wave = 0.9 + 0.6 * np.sin(2 * np.pi * time / PERIOD)
    return time, wave


def test_crossings_on_a_ramp_are_exact():
    time = np.arange(0, 100e-12, 10e-12)
    found = pi_post.crossings(time, 0.02e12 * time, 0.9, 1)
    assert found == pytest.approx([45e-12], abs=1e-18)


@pytest.mark.parametrize("direction, first", [(1, PERIOD / 12), (-1, 5 * PERIOD / 12)])
def test_crossings_of_a_sine_known_answer(direction, first):
    # 10 ps samples of a 1 GHz sine crossing where it bends: the cubic lands within 10 fs,
    # a straight line through two samples ten times farther off
    time, wave = sine_crossings(10e-12)
    found = pi_post.crossings(time, wave, 1.2, direction)
    expected = first + PERIOD * np.arange(4)
    assert len(found) == 4
    assert np.max(np.abs(found - expected)) < 10e-15
    linear = pi_post.lanemeas.crossings(time, wave, 1.2, direction)
    assert np.max(np.abs(linear - expected)) > 10 * np.max(np.abs(found - expected))


def test_crossings_both_ways_interleave():
    time, wave = sine_crossings(7e-12)
    found = pi_post.crossings(time, wave, 0.9, 0)
    assert np.all(np.diff(found) > 0)
    assert np.diff(found) == pytest.approx(0.5e-9, abs=1e-14)


def test_crossing_in_the_first_interval_keeps_the_line():
    time = np.array([0.0, 10e-12, 20e-12, 30e-12])
    wave = np.array([0.0, 1.8, 1.8, 1.8])
    assert pi_post.crossings(time, wave, 0.9, 1) == pytest.approx([5e-12], abs=1e-18)


def test_no_crossing_gives_none():
    time = np.arange(0, 100e-12, 10e-12)
    assert len(pi_post.crossings(time, np.full_like(time, 1.8), 0.9, 1)) == 0
