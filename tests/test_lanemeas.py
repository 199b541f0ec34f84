import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lanemeas  # noqa: E402
from lanemeas import MeasurementError  # noqa: E402

UI = 500e-12


def test_prbs7_period_and_balance():
    bits = lanemeas.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    runs = np.diff(np.flatnonzero(np.diff(np.r_[2, bits[:127], 2]) != 0))
    assert runs.max() == 7
    with pytest.raises(MeasurementError):
        lanemeas.prbs7(10, state=0)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 4e-9, 4001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * (time - 0.2e-9))
    rising = lanemeas.crossings(time, wave, 0.9, 1)
    falling = lanemeas.crossings(time, wave, 0.9, -1)
    assert np.allclose(rising, [0.2e-9, 1.2e-9, 2.2e-9, 3.2e-9], atol=1e-13)
    assert np.allclose(falling, [0.7e-9, 1.7e-9, 2.7e-9, 3.7e-9], atol=1e-13)
    both = lanemeas.crossings(time, wave, 0.9, 0)
    assert np.allclose(both, np.sort(np.r_[rising, falling]), atol=1e-13)


def test_align_finds_rotation_and_counts_errors():
    pattern = lanemeas.prbs7(127)
    received = np.resize(np.roll(pattern, -40), 256)
    assert lanemeas.align(received, pattern) == (40, 0)
    received[[5, 100, 200]] ^= 1
    assert lanemeas.align(received, pattern) == (40, 3)
    inverted = 1 - np.resize(pattern, 256)
    assert lanemeas.align(inverted, pattern)[1] > 100
    with pytest.raises(MeasurementError):
        lanemeas.align(received[:100], pattern)


def test_logic_at_refuses_midrail():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 1.8, 0.9])
    assert list(lanemeas.logic_at(time, wave, np.array([0.0, 1.0]), 1.8)) == [0, 1]
    with pytest.raises(MeasurementError):
        lanemeas.logic_at(time, wave, np.array([2.0]), 1.8)


def synthetic_eye(amplitude, offset, skew=0.0):
    # raised-cosine bits, so the eye is fully open at the bit centre and closes at the edges
    pattern = lanemeas.prbs7(127)
    bits = np.resize(pattern, 300)
    time = np.arange(0, 300 * UI, 2e-12)
    index = np.minimum((time / UI).astype(int), 299)
    phase = (time % UI) / UI
    level = np.where(bits == 1, 1.0, -1.0)
    previous = np.r_[level[0], level[:-1]]
    blend = 0.5 - 0.5 * np.cos(np.pi * np.clip(phase / 0.5, 0, 1))
    wave = amplitude * (previous[index] + (level[index] - previous[index]) * blend) + offset
    instants = (np.arange(20, 280) + 0.75) * UI + skew
    return time, wave, instants, pattern


def test_eye_height_and_width_known_answer():
    time, wave, instants, pattern = synthetic_eye(0.05, 0.0)
    values = np.interp(instants, time, wave)
    bits = lanemeas.label_samples(values, pattern)
    height = lanemeas.eye_height(values, bits)
    assert height == pytest.approx(0.1, rel=0.01)
    width, _ = lanemeas.eye_width(time, wave, instants, bits, UI, 5e-12)
    # a raised-cosine transition of half a UI crosses zero at a quarter UI, so the open part is about 0.75 UI
    assert 0.6 < width < 0.9

    larger = lanemeas.eye_height(2 * values, bits)
    assert larger == pytest.approx(2 * height, rel=0.01)


def test_eye_height_offset_lowers_one_side():
    time, wave, instants, pattern = synthetic_eye(0.05, 0.02)
    values = np.interp(instants, time, wave)
    bits = lanemeas.label_samples(values, pattern)
    assert lanemeas.eye_height(values, bits) == pytest.approx(0.1, rel=0.01)
    assert values[bits == 0].max() == pytest.approx(-0.03, abs=1e-3)


def test_eye_width_closed_at_the_crossing():
    time, wave, instants, pattern = synthetic_eye(0.05, 0.0, skew=-0.5 * UI)
    values = np.interp(instants, time, wave)
    bits = lanemeas.label_samples(np.interp(instants + 0.5 * UI, time, wave), pattern)
    width, heights = lanemeas.eye_width(time, wave, instants, bits, UI, 5e-12)
    assert width == 0.0
    assert heights.max() > 0.09


def test_eye_height_needs_both_levels():
    with pytest.raises(MeasurementError):
        lanemeas.eye_height(np.array([0.1, 0.2]), np.array([1, 1]))


def test_edge_pairing_counts_only_steady_bits():
    data = np.array([0, 0, 1, 1, 1, 0, 0])
    edge = np.array([0, 0, 1, 1, 1, 0, 0])
    assert lanemeas.edge_pairing(data, edge) == (0, 4)
    # edges taken as the sample after d[n] instead of before it disagree where a run ends
    late = np.array([0, 1, 1, 1, 0, 0, 0])
    assert lanemeas.edge_pairing(data, late)[0] == 2
    with pytest.raises(MeasurementError):
        lanemeas.edge_pairing(data, edge[:-1])


def test_mean_power_known_answer():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 0.01, 0.03)
    assert lanemeas.mean_power(time, current, 1.8, 0, 10e-9) == pytest.approx(0.036, rel=0.01)
    assert lanemeas.mean_power(time, current, 1.8, 5.5e-9, 10e-9) == pytest.approx(0.054, rel=0.01)
    with pytest.raises(MeasurementError):
        lanemeas.mean_power(time, current, 1.8, 20e-9, 30e-9)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    rows = "\n".join(f"{n * 1e-12:.6e} {n * 0.1:.6e} {-n:.6e}" for n in range(20))
    good.write_text(" time v(a) v(b)\n" + rows + "\n")
    time, wave = lanemeas.read_wrdata(good, ["v(a)", "v(b)"])
    assert wave["v(b)"][3] == -3
    assert time[19] == pytest.approx(19e-12)

    with pytest.raises(MeasurementError):
        lanemeas.read_wrdata(good, ["v(a)"])
    with pytest.raises(MeasurementError):
        lanemeas.read_wrdata(tmp_path / "missing.txt", ["v(a)", "v(b)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a) v(b)\n" + rows.replace("e-11", "x-11") + "\n")
    with pytest.raises(MeasurementError):
        lanemeas.read_wrdata(garbled, ["v(a)", "v(b)"])


def test_edge_lag_errors():
    data = np.array([0, 1, 1, 0, 1, 0, 0, 1])
    previous = np.r_[0, data[:-1]]
    assert lanemeas.edge_lag_errors(data, previous, 1) == 0
    assert lanemeas.edge_lag_errors(data, previous, 0) == 5
    assert lanemeas.edge_lag_errors(data, data, 0) == 0
    assert lanemeas.edge_lag_errors(data, data, 1) == 5
    with pytest.raises(MeasurementError):
        lanemeas.edge_lag_errors(data, data[:-1], 0)


def test_resample_follows_a_smooth_wave_between_coarse_points():
    time = np.concatenate([[0.0, 2e-14], np.arange(1, 201) * 50e-12])
    wave = 0.05 * np.sin(2 * np.pi * time / (4 * UI))
    instants = np.linspace(1e-9, 9e-9, 1601)
    exact = 0.05 * np.sin(2 * np.pi * instants / (4 * UI))
    spline = lanemeas.resample(time, wave, instants)
    assert np.abs(spline - exact).max() < 1e-6
    assert np.abs(np.interp(instants, time, wave) - exact).max() > 1e-4
    assert lanemeas.resample(time, wave, time[5]) == pytest.approx(wave[5])


def test_resample_keeps_the_last_of_repeated_times_and_refuses_garbage():
    time = np.array([0, 1, 2, 2, 3, 4, 5]) * 1e-10
    wave = np.array([0, 1, 2, 5, 3, 4, 5]) * 1e-3
    assert lanemeas.resample(time, wave, [2e-10]) == pytest.approx([5e-3])
    with pytest.raises(MeasurementError):
        lanemeas.resample(time, wave, [6e-10])
    with pytest.raises(MeasurementError):
        lanemeas.resample(time[::-1], wave, [2e-10])
    with pytest.raises(MeasurementError):
        lanemeas.resample(time[:3], wave[:3], [1e-10])
    with pytest.raises(MeasurementError):
        lanemeas.resample(time, wave[:-1], [1e-10])


def smooth_bits(time, bits, sigma):
    # NRZ levels of +-50 mV whose edges are Gaussian steps of rms width sigma, smooth everywhere
    from scipy.special import erf
    level = np.where(bits == 1, 0.05, -0.05)
    steps = np.diff(np.r_[0.0, level])
    edges = np.arange(len(bits)) * UI
    return (steps[None, :] * 0.5 * (1 + erf((time[:, None] - edges[None, :]) / (np.sqrt(2) * sigma)))).sum(axis=1)


def test_eye_width_reads_coarse_time_points_on_the_cubic():
    # a smooth eye sampled every 15 ps reads as the same eye sampled every 1 ps, where straight
    # lines between the coarse points read the heights visibly off
    bits = np.resize(lanemeas.prbs7(127), 80)
    fine_time = np.arange(0, 80 * UI, 1e-12)
    coarse_time = np.arange(0, 80 * UI, 15e-12)
    instants = (np.arange(10, 70) + 0.5) * UI
    expected = bits[10:70]
    fine_width, fine = lanemeas.eye_width(fine_time, smooth_bits(fine_time, bits, 60e-12), instants, expected, UI, 5e-12)
    coarse_wave = smooth_bits(coarse_time, bits, 60e-12)
    coarse_width, coarse = lanemeas.eye_width(coarse_time, coarse_wave, instants, expected, UI, 5e-12)
    assert fine[len(fine) // 2] == pytest.approx(0.1, rel=0.01)
    assert coarse_width == fine_width
    assert np.abs(coarse - fine).max() < 2e-5
    offsets = np.arange(-UI / 2, UI / 2 + 2.5e-12, 5e-12)
    linear = np.array([lanemeas.eye_height(np.interp(instants + offset, coarse_time, coarse_wave), expected)
                       for offset in offsets])
    assert np.abs(linear - fine).max() > 1e-4
