import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402


def pwl_points(line):
    body = re.search(r"pwl\(time, (.*)\)$", line.splitlines()[0]).group(1)
    values = [float(value) for value in body.split(",")]
    return np.array(values[::2]), np.array(values[1::2])


def pulse_value(time, low, high, delay, edge, width, period):
    phase = (time - delay) % period
    if time < delay:
        return low
    if phase < edge:
        return low + (high - low) * phase / edge
    if phase < edge + width:
        return high
    if phase < 2 * edge + width:
        return high - (high - low) * (phase - edge - width) / edge
    return low


@pytest.mark.parametrize("pin, phase, inverted", [("cki_p", 0, False), ("cki_n", 0, True),
                                                   ("ckq_p", 90, False), ("ckq_n", 90, True)])
def test_clock_train_follows_the_pulse_source(pin, phase, inverted):
    source = lane.clock_source(pin, pin, phase, inverted)
    low, high, delay, edge, _, width, period = re.search(
        r"pulse\((\S+) (\S+) (\S+)p (\S+)p (\S+)p (\S+)p (\S+)n\)", source).groups()
    low, high, delay, edge, width, period = (float(low), float(high), float(delay) * 1e-12, float(edge) * 1e-12,
                                             float(width) * 1e-12, float(period) * 1e-9)
    times, values = pwl_points(lane.clock_train(pin, pin, phase, inverted, 5e-9))
    assert np.all(np.diff(times) > 0)
    for time in np.arange(0, 5e-9, 7e-12):
        expected = pulse_value(time, low, high, delay, edge, width, period)
        assert np.interp(time, times, values) == pytest.approx(expected, abs=1e-9)
    assert f"r{pin} {pin}_src {pin} 50" in lane.clock_train(pin, pin, phase, inverted, 5e-9)


def test_clock_train_quadrature_rises_a_quarter_period_late():
    times, values = pwl_points(lane.clock_train("ckq_p", "ckq_p", 90, False, 3e-9))
    assert np.interp(260e-12, times, values) == pytest.approx(1.1 + 0.6 * 10 / 50)
    assert np.interp(10e-12, times, values) == pytest.approx(1.1)


def test_light_source_holds_the_emf_points_and_the_last_level():
    bits = [1, 1, 0, 1]
    times, values = pwl_points(lane.behavioural_pwl("emf_vic", "emf_vic", lane.emf_points(bits, 0.0)))
    assert values[0] == pytest.approx((lane.EMF_ZERO + lane.EMF_ONE) / 2)
    assert np.interp(lane.DATA_START + 0.5 * lane.UI, times, values) == pytest.approx(lane.EMF_ONE)
    assert np.interp(lane.DATA_START + 2.5 * lane.UI, times, values) == pytest.approx(lane.EMF_ZERO)
    assert np.interp(1e-6, times, values) == pytest.approx(lane.EMF_ONE)
