import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel_check  # noqa: E402
import channel_fit  # noqa: E402

PULSE_LIMIT = 0.02


@pytest.fixture(scope="module")
def ac(tmp_path_factory):
    return channel_check.run_ac(tmp_path_factory.mktemp("ac"))


@pytest.fixture(scope="module")
def pulse(tmp_path_factory):
    return channel_check.run_pulse(tmp_path_factory.mktemp("pulse"))


# ladder fit

def test_fit_meets_shape():
    (c_source, inductance, c_load), _ = channel_fit.fit()
    assert c_source > 10 * c_load
    loss = -20 * np.log10(abs(channel_fit.ladder_s21(1e9, c_source, inductance, c_load)))
    assert loss == pytest.approx(10.03, abs=0.02)
    assert abs(channel_fit.ladder_s21(1e3, c_source, inductance, c_load)) == pytest.approx(1, abs=1e-6)


# known answers for the helpers

def test_pole_fit_known_answer():
    freq = np.logspace(5, 11, 301)
    response = 1e-3 * channel_fit.target_s21(freq, 200e6, 5e9, 0.9)
    poles = channel_check.fit_poles(freq, response)
    assert channel_check.dominant_pole(poles) == pytest.approx(200e6, rel=1e-4)
    pair = [p for p in poles if p.imag > 0][0]
    assert abs(pair) == pytest.approx(5e9, rel=1e-4)
    assert abs(pair) / (-2 * pair.real) == pytest.approx(0.9, rel=1e-4)


def test_prediction_known_answer():
    pole = 300e6
    freq = np.logspace(5, 11, 601)
    response = -2e-3 / (1 + 1j * freq / pole)
    time = np.array([0, 1e-9, 1.03e-9, 1.5e-9, 1.53e-9, 10e-9])
    level = np.array([0.1, 0.1, 0.5, 0.5, 0.1, 0.1])
    grid, predicted = channel_check.predict_response(freq, response, time, level)

    system = signal.lti([-2e-3], [1 / (2 * np.pi * pole), 1])
    _, excursion, _ = signal.lsim(system, np.interp(grid, time, level) - 0.1, grid)
    reference = -2e-3 * 0.1 + excursion
    assert predicted[0] == pytest.approx(-2e-4, rel=1e-3)
    assert np.max(np.abs(predicted - reference)) < 0.005 * np.max(np.abs(reference - reference[0]))


# optical link

def test_dc_photocurrent(ac):
    freq, response = ac
    assert response[0].real == pytest.approx(1e-3, rel=1e-3)


def test_loss_and_pole(ac):
    freq, response = ac
    assert channel_check.loss_db(freq, response, 1e9) == pytest.approx(10, abs=0.5)
    poles = channel_check.fit_poles(freq, response)
    assert channel_check.dominant_pole(poles) == pytest.approx(335e6, rel=0.03)
    pair = [p for p in poles if p.imag > 0]
    assert len(pair) == 1
    assert abs(pair[0]) == pytest.approx(3e9, rel=0.05)
    assert abs(pair[0]) / (-2 * pair[0].real) == pytest.approx(0.7, abs=0.05)


def test_pulse_matches_ac_prediction(ac, pulse):
    freq, response = ac
    time, emf, current = pulse
    assert current[0] == pytest.approx(100e-6, rel=1e-3)
    grid, predicted = channel_check.predict_response(freq, response, time, emf)
    assert channel_check.pulse_error(time, current, grid, predicted) < PULSE_LIMIT

    baseline = predicted[0]
    doubled = baseline + 2 * (predicted - baseline)
    negated = baseline - (predicted - baseline)
    assert channel_check.pulse_error(time, current, grid, doubled) > PULSE_LIMIT
    assert channel_check.pulse_error(time, current, grid, negated) > PULSE_LIMIT


# failures must raise

def test_missing_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel_check.read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(emf)\n",
        " time v(emf)\n 0.0 0.1\n 1e-12 0.1\n 2e-12\n",
        " time v(emf)\n 0.0 0.1\n 1e-12 nan\n",
        " time v(emf)\n 0.0 0.1\n 1e-12 0.1x\n",
        " 0.0 0.1\n 1e-12 0.1\n 2e-12 0.1\n",
    ],
    ids=["empty", "header only", "short row", "nan", "garbled", "no header"],
)
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        channel_check.read_wrdata(path)


def test_failed_run_raises(tmp_path):
    deck = "broken\n.include /nonexistent/optical.sp\nxlink emf anode kbias optical_link\n.control\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        channel_check.run_ngspice(deck, tmp_path, "broken", ["never.txt"])


def test_stale_output_is_not_read(tmp_path):
    (tmp_path / "ac.txt").write_text(" frequency i(vmeas) i(vmeas)\n 1 1 0\n 2 1 0\n")
    deck = "quiet\nr1 a 0 1\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(RuntimeError):
        channel_check.run_ngspice(deck, tmp_path, "quiet", ["ac.txt"])


def test_helpers_refuse_bad_input():
    freq = np.logspace(6, 10, 41)
    response = 1 / (1 + 1j * freq / 1e8)
    with pytest.raises(ValueError):
        channel_check.loss_db(freq, response, 20e9)
    with pytest.raises(ValueError):
        channel_check.predict_response(freq, response, np.array([0, 1e-9, 2e-9]), np.array([0, 1, 1]))
