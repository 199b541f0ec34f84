import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_model_link import HEIGHT_MV, PEAK_PS, known_params, triangle  # noqa: E402
from model.eye import EyeError, eye, eye_height_mv, opening, worst_skew  # noqa: E402


def test_width_and_centre_of_a_triangle_eye():
    result = eye(known_params(), 0, 0, 0)
    assert result["height_mv"] == pytest.approx(2 * HEIGHT_MV, abs=0.5)
    assert result["width_ui"] == pytest.approx(0.99, abs=0.011)
    assert result["centre_offset_ps"] == pytest.approx(0.0, abs=0.1)
    # two codes late samples 31 ps after the peak, so the centre lies that much earlier
    late = eye(known_params(), 0, 0, 2)
    assert -36 <= late["centre_offset_ps"] <= -29
    assert late["height_mv"] == pytest.approx(2 * HEIGHT_MV * (1 - 2 * 31.25 / 500), abs=1.0)


def test_neighbours_close_the_eye_only_where_they_line_up():
    # narrow crosstalk pulses of 10 and 6 mV that reach the victim's instants at skews of -150 and
    # +100 ps; elsewhere on the 50 ps grid they are zero there
    narrow = dict(half_width_ps=40)
    params = known_params(crosstalk_main_mv=np.stack([triangle(PEAK_PS + 150, 10.0, **narrow),
                                                      triangle(PEAK_PS - 100, 6.0, **narrow)]))
    assert eye_height_mv(params, 0, 0, 0, (0, 0)) == pytest.approx(2 * HEIGHT_MV, abs=0.5)
    assert eye_height_mv(params, 0, 0, 0, (-150, 100)) == pytest.approx(2 * HEIGHT_MV - 32.0, abs=0.5)
    assert worst_skew(params, 0, 0, 0) == (-150.0, 100.0)

    swapped = known_params(crosstalk_main_mv=np.stack([triangle(PEAK_PS - 100, 6.0, **narrow),
                                                       triangle(PEAK_PS + 150, 10.0, **narrow)]))
    assert worst_skew(swapped, 0, 0, 0) == (100.0, -150.0)


def test_opening_needs_both_levels():
    with pytest.raises(EyeError):
        opening(np.array([0.1, 0.2]), np.array([True, True]))
    assert opening(np.array([0.1, -0.3, 0.2]), np.array([True, False, True])) == pytest.approx(0.4)
