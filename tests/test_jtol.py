import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import jtol  # noqa: E402
from model.link import UI, Link, ParamsError, synthetic_params  # noqa: E402

CODES = {"tap": 8, "dly": 3, "offset": {"de": 0, "do": 0, "ee": 0, "eo": 0}}


@pytest.fixture
def params(tmp_path):
    path = tmp_path / "synthetic.json"
    synthetic_params().save(path)
    return path


@pytest.mark.parametrize("limit, expected", [(0.63, 0.6), (0.67, 0.65), (0.04, 0.0)])
def test_search_keeps_last_clean_amplitude(monkeypatch, params, limit, expected):
    def fake(params, codes, seed, amplitude, bits, acquire=False):
        clean = amplitude <= limit
        return {"amplitude_uipp": amplitude, "locked": True, "bits": bits,
                "errors": 0 if clean else 3, "slips": 0}
    monkeypatch.setattr(jtol, "run_amplitude", fake)
    assert jtol.jtol_uipp(params, CODES, 1) == expected


def test_search_that_never_fails_is_not_a_pass(monkeypatch, params):
    monkeypatch.setattr(jtol, "run_amplitude", lambda params, codes, seed, amplitude, bits, acquire=False: {
        "amplitude_uipp": amplitude, "locked": True, "bits": bits, "errors": 0, "slips": 0})
    with pytest.raises(jtol.JitterToleranceError, match="did not end"):
        jtol.jtol_uipp(params, CODES, 1)


def test_short_count_is_an_error(monkeypatch, params):
    monkeypatch.setattr(jtol, "run_amplitude", lambda params, codes, seed, amplitude, bits, acquire=False: {
        "amplitude_uipp": amplitude, "locked": True, "bits": bits // 2, "errors": 0, "slips": 0})
    with pytest.raises(jtol.JitterToleranceError, match="bits checked"):
        jtol.jtol_uipp(params, CODES, 1)


def test_missing_inputs_fail(tmp_path, params):
    with pytest.raises(ParamsError):
        jtol.jtol_uipp(tmp_path / "absent.json", CODES, 1)
    with pytest.raises(jtol.JitterToleranceError, match="dly"):
        jtol.jtol_uipp(params, {"tap": 8, "offset": CODES["offset"]}, 1)


def test_jitter_hurts_on_the_model(params):
    quiet = jtol.run_amplitude(jtol.LinkParams.load(params), CODES, 1, 0.1, bits=16_000)
    loud = jtol.run_amplitude(jtol.LinkParams.load(params), CODES, 1, 2.0, bits=16_000)
    assert quiet["locked"] and quiet["errors"] == 0 and quiet["slips"] == 0
    assert quiet["bits"] >= 16_000
    assert not loud["locked"] or loud["errors"] > 0 or loud["slips"] > 0


def test_jitter_starts_at_zero_and_peaks_a_quarter_period_later():
    link = Link(synthetic_params(), seed=1)
    link.clock_periods = 40
    link.start_jitter(0.4, 2e6)
    now = link.clock_periods * 1e-9 - link.start
    assert abs(link.jitter_s(now)) < 0.01 * 0.2 * UI
    assert link.jitter_s(now + 125e-9) == pytest.approx(0.2 * UI, rel=0.02)
    assert link.jitter_s(now + 375e-9) == pytest.approx(-0.2 * UI, rel=0.02)


def test_lock_under_jitter_is_harder_than_tracking_it(params):
    loaded = jtol.LinkParams.load(params)
    tracking = jtol.run_amplitude(loaded, CODES, 1, 0.4, bits=16_000)
    acquiring = jtol.run_amplitude(loaded, CODES, 1, 0.4, bits=16_000, acquire=True)
    assert tracking["locked"] and tracking["errors"] == 0 and tracking["slips"] == 0
    assert not acquiring["locked"]
