import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eye_scan  # noqa: E402
import lane  # noqa: E402
import lanemeas  # noqa: E402

COUNT = 200


def delayed_pattern(delay, amplitude):
    # raised-cosine pulses two UI wide, centred half a UI after each source edge plus the delay,
    # so each bit stands alone at its centre and the eye closes towards the edges
    time = np.arange(0, lane.DATA_START + (COUNT + 4) * lane.UI, 2e-12)
    bits = np.resize(lanemeas.prbs7(127), COUNT)
    wave = np.zeros_like(time)
    for index, bit in enumerate(bits):
        offset = (time - lane.DATA_START - delay - (index + 0.5) * lane.UI) / lane.UI
        pulse = np.where(np.abs(offset) < 1, 0.5 * (1 + np.cos(np.pi * offset)), 0)
        wave += (amplitude if bit else -amplitude) * pulse
    return time, wave


def test_best_phase_finds_the_centre_and_the_whole_ui_latency():
    time, wave = delayed_pattern(400e-12, 0.05)
    phase, height = eye_scan.best_phase(time, wave, 10e-9, COUNT)
    assert phase == pytest.approx(400e-12 + 250e-12, abs=6e-12)
    assert height == pytest.approx(0.1, rel=0.02)


def test_best_phase_scales_and_refuses_the_inverted_pattern():
    time, wave = delayed_pattern(150e-12, 0.05)
    _, height = eye_scan.best_phase(time, 2 * wave, 10e-9, COUNT)
    assert height == pytest.approx(0.2, rel=0.02)
    _, inverted = eye_scan.best_phase(time, -wave, 10e-9, COUNT)
    assert inverted < 0


def test_best_phase_needs_samples_in_the_window():
    time, wave = delayed_pattern(150e-12, 0.05)
    with pytest.raises(lanemeas.MeasurementError):
        eye_scan.best_phase(time, wave, 500e-9, COUNT)
