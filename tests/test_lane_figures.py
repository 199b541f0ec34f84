import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import lane  # noqa: E402
import lanemeas  # noqa: E402

VDD = 1.8
TSTOP = lane.SETTLE + (lane.WORDS + 0.5) * lane.WORD


def square(time, first_rise, period):
    return np.where(((time - first_rise) % period) < period / 2, VDD, 0.0) * (time >= first_rise)


def synthetic_lane(even_mv, odd_mv, supply_ma, rotation=17):
    # bits held for one UI each; ckd samples the even UIs and ckdb the odd ones, at mid-UI
    time = np.arange(0, TSTOP + 1e-12, 2e-12)
    ui_index = np.floor(time / lane.UI + 1e-9).astype(int)
    pattern = lanemeas.prbs7(127)
    sent = pattern[(ui_index + rotation) % 127]
    amplitude = np.where(ui_index % 2 == 0, even_mv, odd_mv) * 1e-3
    diff = np.where(sent == 1, amplitude, -amplitude)
    wave = {"v(xvic.ffe_p)": 0.9 + diff / 2, "v(xvic.ffe_n)": 0.9 - diff / 2,
            "v(xvic.ckd)": square(time, 0.25e-9, 1e-9), "v(xvic.ckdb)": square(time, 0.75e-9, 1e-9),
            "v(clk_div4)": square(time, 0.1e-9, lane.WORD), "i(vsup_vic)": np.full_like(time, -supply_ma * 1e-3)}

    # each word launches on the falling divider edge, half a cycle before the rising edge that takes it
    edges = np.arange(0.1e-9, TSTOP + lane.WORD, lane.WORD)
    word_of = np.searchsorted(edges, time + lane.WORD / 2, side="left")
    for bit in range(8):
        first = np.round((edges[np.clip(word_of, 0, len(edges) - 1)] - lane.WORD) / lane.UI).astype(int) + bit
        data = pattern[(first + rotation) % 127]
        wave[f"v(d{bit})"] = data * VDD
        wave[f"v(e{bit})"] = data * VDD
    return time, wave


def test_counts_bits_and_errors():
    time, wave = synthetic_lane(80, 80, 10)
    result = lane.figures(time, wave, VDD, TSTOP, judged=True)
    assert result["bits"] == lane.WORDS * 8 == 256
    assert result["errors"] == 0
    flipped = dict(wave)
    flipped["v(d3)"] = VDD - wave["v(d3)"]
    assert lane.figures(time, flipped, VDD, TSTOP, judged=True)["errors"] == lane.WORDS


def test_energy_known_answer():
    time, wave = synthetic_lane(80, 80, 10)
    result = lane.figures(time, wave, VDD, TSTOP, judged=True)
    # 10 mA from 1.8 V is 18 mW, and a bit lasts 500 ps
    assert result["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert result["energy_pj_bit"] == pytest.approx(9.0, rel=1e-3)


@pytest.mark.parametrize("even, odd", [(80, 30), (30, 80)])
def test_eye_takes_both_data_slicers(even, odd):
    time, wave = synthetic_lane(even, odd, 10)
    result = lane.figures(time, wave, VDD, TSTOP, judged=True)
    assert result["eye_height_mv"] == pytest.approx(2 * min(even, odd), rel=0.01)
    assert result["eye_samples"] >= 2 * (lane.WORDS - 1) * 4


def test_judged_gate_and_prefix():
    assert lane.judged_corner("tt", False)
    assert not lane.judged_corner("ss", False)
    assert not lane.judged_corner("ff", False)
    assert lane.judged_corner("ss", True)
    time, wave = synthetic_lane(80, 80, 10)
    result = lane.figures(time, wave, VDD, TSTOP, judged=False)
    assert "schematic_errors" in result and "errors" not in result
    assert "schematic_eye_height_mv" in result and "eye_height_mv" not in result


def test_short_transient_fails():
    time, wave = synthetic_lane(80, 80, 10)
    with pytest.raises(lanemeas.MeasurementError):
        lane.figures(time, wave, VDD, TSTOP * 1.5, judged=True)
    cut = time < lane.SETTLE + 10 * lane.WORD
    with pytest.raises(lanemeas.MeasurementError):
        lane.figures(time[cut], {name: value[cut] for name, value in wave.items()}, VDD, time[cut][-1], judged=True)


def test_decision_phase_from_the_clock_source():
    time, wave = synthetic_lane(80, 80, 10)
    plain = lane.figures(time, wave, VDD, TSTOP, judged=True)
    # ckd rises 250 ps and ckdb 750 ps into each period, counted from the source's crossing at 25 ps
    assert plain["ckd_decision_ps"] == pytest.approx(225, abs=2.5)
    assert plain["ckdb_decision_ps"] == pytest.approx(725, abs=2.5)
    later = lane.figures(time, wave, VDD, TSTOP, judged=True, aperture=40e-12)
    assert later["ckd_decision_ps"] == pytest.approx(265, abs=2.5)
    assert later["ckdb_decision_ps"] == pytest.approx(765, abs=2.5)
    assert later["eye_height_mv"] == pytest.approx(plain["eye_height_mv"], rel=0.01)


def test_decision_phase_wraps_around_the_period():
    instants = np.arange(30) * 1e-9 + 0.990e-9 + np.where(np.arange(30) % 2, 0.02e-9, 0.0)
    # edges alternating at 990 and 1010 ps average to 1000 ps, which is the period's start again
    phase = lane.clock_phase(instants, 0.0)
    assert min(phase, 1e-9 - phase) < 1e-12
    with pytest.raises(lanemeas.MeasurementError):
        lane.clock_phase(instants[:3], 0.0)
