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


def square(time, delay, duty=0.5, low=0.0, high=VDD):
    phase = ((time - delay) / PERIOD) % 1.0
    return np.where(phase < duty, high, low)


def build(phase_deg, delay_to_source=1.025e-9, duty=None, edge_deg=None):
    """Waveforms with ckd at phase_deg[code] after the source edge in each window."""
    time = np.arange(0, T0 + 64 * TW, DT)
    source = square(time, delay_to_source, low=1.1, high=1.7)
    ckd = np.zeros_like(time)
    cke = np.zeros_like(time)
    duty = np.full(64, 0.5) if duty is None else duty
    edge_deg = np.full(64, 90.0) if edge_deg is None else edge_deg
    for code in range(64):
        window = (time >= T0 + code * TW) & (time < T0 + (code + 1) * TW)
        delay = delay_to_source + phase_deg[code] / 360 * PERIOD
        ckd[window] = square(time[window], delay, duty[code])
        cke[window] = square(time[window], delay + edge_deg[code] / 360 * PERIOD)
    return time, source, ckd, cke


def ideal(offset=100.0):
    return offset + 5.625 * np.arange(64)


def run(phase, **kwargs):
    time, source, ckd, cke = build(phase, **kwargs)
    return pi_post.analyse(time, source, ckd, cke, T0, TW, VDD)


def test_ideal_map():
    result = run(ideal())
    assert result["inl_deg"] < 0.5
    assert result["dnl_deg"] < 1.0
    assert result["duty_pct"] < 0.5
    assert abs(result["data_edge_deg"] - 90) < 0.5
    assert abs(result["delay_ps"] - 100 / 360 * 1000) < 2
    assert abs(result["phase_deg"][63] - result["phase_deg"][0] - 63 * 5.625) < 0.5


def test_known_inl_and_delay():
    codes = np.arange(64)
    phase = ideal(30.0) + 6.0 * np.sin(2 * np.pi * codes / 16)
    result = run(phase)
    assert abs(result["inl_deg"] - 6.0) < 0.5
    assert abs(result["delay_ps"] - 30 / 360 * 1000) < 2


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


@pytest.mark.parametrize("order", [(0.47, 0.52), (0.52, 0.47)])
def test_duty_worst_either_order(order):
    duty = np.full(64, 0.5)
    duty[10], duty[40] = order
    result = run(ideal(), duty=duty)
    assert abs(result["duty_pct"] - 3.0) < 0.3


@pytest.mark.parametrize("order", [(80.0, 102.0), (102.0, 80.0)])
def test_data_edge_worst_either_order(order):
    spacing = np.full(64, 90.0)
    spacing[5], spacing[50] = order
    result = run(ideal(), edge_deg=spacing)
    assert abs(result["data_edge_deg"] - 102.0) < 1.0


def test_missing_files_fail(tmp_path):
    assert pi_post.main(["pi_post", str(tmp_path)]) != 0


def test_garbled_wave_fails(tmp_path):
    (tmp_path / "pi_timing.txt").write_text("t0 = 6e-9\ntw = 3e-9\nvdd = 1.8\n")
    (tmp_path / "pi_wave.txt").write_text("0 1 0 x\n1 2\n")
    assert pi_post.main(["pi_post", str(tmp_path)]) != 0


def test_dead_clock_fails():
    time, source, ckd, cke = build(ideal())
    with pytest.raises(pi_post.MeasurementError):
        pi_post.analyse(time, source, np.zeros_like(ckd), cke, T0, TW, VDD)


def test_table_written(tmp_path):
    time, source, ckd, cke = build(ideal())
    data = np.column_stack([time, source, time, ckd, time, cke])
    np.savetxt(tmp_path / "pi_wave.txt", data)
    (tmp_path / "pi_timing.txt").write_text("t0 = 6e-9\ntw = 3e-9\nvdd = 1.8\n")
    assert pi_post.main(["pi_post", str(tmp_path)]) == 0
    rows = (tmp_path / "pi_phase.csv").read_text().splitlines()
    assert len(rows) == 65
    assert abs(float(rows[17].split(",")[2]) - (100 + 16 * 5.625) / 360 * 1000) < 2
