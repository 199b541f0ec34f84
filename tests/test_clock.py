import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import clock  # noqa: E402

VDD = 1.8
DT = 2e-12
LAG = 0.3e-9
CODES = np.arange(64)

# known rising-edge times after the source's 50 % point, by each slicer's own code
KNOWN = {
    "de": 300e-12 + 15.625e-12 * CODES,
    "do": 800e-12 + 15.625e-12 * CODES,
    "ee": 300e-12 + 15.625e-12 * CODES + 3e-12 * np.sin(CODES),
    "eo": 798e-12 + 15.625e-12 * CODES,
}


def trapezoid(time, rise, duty, low, high, ramp=20e-12):
    # linear edges whose midpoints are the wanted crossings
    phase = ((time - rise) / clock.PERIOD + ramp / clock.PERIOD / 2) % 1.0
    width = ramp / clock.PERIOD
    up = np.clip(phase / width, 0, 1)
    down = np.clip((phase - duty) / width, 0, 1)
    return low + (high - low) * (up - down)


def sweep(known=KNOWN, duty=0.4, origin=25e-12):
    time = np.arange(0, clock.SWEEP_STOP, DT)
    waves = {f"v({clock.SOURCE})": trapezoid(time, origin, 0.5, 1.1, 1.7, 50e-12)}
    for slicer, net in clock.CLOCK_OF.items():
        wave = np.zeros_like(time)
        for window in range(64):
            code = window if slicer in ("de", "do") else (window + 16) % 64
            # a code reaches the clock pins LAG after its change
            begin = clock.START + window * clock.DWELL + LAG if window else 0
            inside = (time >= begin) & (time < clock.START + (window + 1) * clock.DWELL + LAG)
            wave[inside] = trapezoid(time[inside], origin + known[slicer][code], duty, 0, VDD)
        waves[f"v({net})"] = wave
    return time, waves


def tstop():
    return clock.SWEEP_STOP


def test_edges_known_answer():
    time, waves = sweep()
    edges = clock.clock_edges(time, waves, VDD, tstop())
    for slicer in clock.SLICERS:
        assert np.max(np.abs(edges[slicer] - KNOWN[slicer] % clock.PERIOD)) < 0.3e-12, slicer


def test_edges_follow_the_source():
    time, waves = sweep(origin=325e-12)
    edges = clock.clock_edges(time, waves, VDD, tstop())
    assert np.max(np.abs(edges["de"] - KNOWN["de"] % clock.PERIOD)) < 0.3e-12


def test_edge_codes_are_sixteen_after_the_window():
    # a mark on edge code 5 lives in code window 53
    marked = {slicer: values.copy() for slicer, values in KNOWN.items()}
    marked["ee"][5] += 40e-12
    time, waves = sweep(marked)
    edges = clock.clock_edges(time, waves, VDD, tstop())
    assert abs(edges["ee"][5] - (KNOWN["ee"][5] + 40e-12)) < 0.3e-12
    assert abs(edges["ee"][53] - KNOWN["ee"][53] % clock.PERIOD) < 0.3e-12
    assert abs(edges["de"][53] - KNOWN["de"][53] % clock.PERIOD) < 0.3e-12


def test_rising_edges_not_falling():
    time, waves = sweep(duty=0.3)
    edges = clock.clock_edges(time, waves, VDD, tstop())
    assert abs(edges["do"][10] - (KNOWN["do"][10] % clock.PERIOD)) < 0.3e-12


def test_aperture_is_added_modulo_the_period():
    times = clock.decision_times({slicer: KNOWN[slicer] % clock.PERIOD for slicer in clock.SLICERS}, 30e-12)
    assert abs(times["de"][0] - 330e-12) < 1e-15
    assert abs(times["do"][63] - ((800e-12 + 63 * 15.625e-12 + 30e-12) % clock.PERIOD)) < 1e-15
    assert np.all((times["eo"] >= 0) & (times["eo"] < clock.PERIOD))


def test_summary_known_answer():
    times = {slicer: KNOWN[slicer] % clock.PERIOD for slicer in clock.SLICERS}
    record = clock.summary(times)
    assert abs(record["duty_pct"] - 50.0) < 1e-9
    # ee at edge code c + 16 is 250 ps after de at data code c, plus the sine mark
    expected = 90 + 360 * 3e-12 * np.sin((CODES + 16) % 64) / clock.PERIOD
    assert abs(record["data_edge_deg"] - expected[np.argmax(np.abs(expected - 90))]) < 1e-6


@pytest.mark.parametrize("first, second", [(-20e-12, 12e-12), (12e-12, -20e-12)])
def test_summary_worst_either_order(first, second):
    times = {slicer: KNOWN[slicer] % clock.PERIOD for slicer in clock.SLICERS}
    times["do"] = times["do"].copy()
    times["do"][3] += first
    times["do"][40] += second
    times["ee"] = times["ee"].copy()
    times["ee"][(7 + 16) % 64] += second
    times["ee"][(50 + 16) % 64] += first
    record = clock.summary(times)
    assert abs(record["duty_pct"] - 48.0) < 1e-6
    assert abs(record["data_edge_deg"] - (90 + 360 * (-20e-12 + 3e-12 * np.sin(2 if first < 0 else 23)) / clock.PERIOD)) < 1e-6


def test_summary_needs_every_slicer():
    times = {slicer: KNOWN[slicer] for slicer in ("de", "do", "ee")}
    with pytest.raises(clock.ClockError):
        clock.summary(times)
    times["eo"] = KNOWN["eo"][:63]
    with pytest.raises(clock.ClockError):
        clock.summary(times)


def test_dead_clock_fails():
    time, waves = sweep()
    waves["v(ckeb)"] = np.zeros_like(time)
    with pytest.raises(clock.ClockError):
        clock.clock_edges(time, waves, VDD, tstop())


def test_glitching_clock_fails():
    time, waves = sweep()
    glitch = (time > clock.START + 20 * clock.DWELL + 1.2e-9) & (time < clock.START + 20 * clock.DWELL + 1.21e-9)
    waves["v(cke)"] = np.where(glitch, VDD - waves["v(cke)"], waves["v(cke)"])
    with pytest.raises(clock.ClockError):
        clock.clock_edges(time, waves, VDD, tstop())


def test_short_sweep_fails():
    time, waves = sweep()
    keep = time < tstop() - 10e-9
    with pytest.raises(clock.ClockError):
        clock.clock_edges(time[keep], {name: wave[keep] for name, wave in waves.items()}, VDD, tstop())


def test_missing_vector_fails(tmp_path):
    time, waves = sweep()
    probes = [f"v({clock.SOURCE})", "v(ckd)", "v(ckdb)", "v(cke)"]
    path = tmp_path / "clock_sweep.txt"
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + probes) + "\n")
        np.savetxt(handle, np.column_stack([time[:500]] + [waves[name][:500] for name in probes]))
    with pytest.raises(clock.ClockError):
        clock.read_sweep(path, probes + ["v(ckeb)"])
    assert clock.read_sweep(path, probes)[0][0] == 0


def test_aperture_log():
    log = "clock_r = 2.6e-09\naperture_r = 2.0e-11\naperture_f = 3.0e-11\n"
    offset, rising, falling = clock.aperture(log)
    assert abs(offset - 25e-12) < 1e-18
    assert (rising, falling) == (2.0e-11, 3.0e-11)


@pytest.mark.parametrize("log", [
    "aperture_r = 2.0e-11\n",
    "aperture_r = 2.0e-11\naperture_f = nope\n",
    "aperture_r = 2.0e-11\naperture_f = 3.0e-11\naperture_f = 3.0e-11\n",
    f"aperture_r = {clock.APERTURE_LATE - 1e-13}\naperture_f = 3.0e-11\n",
    f"aperture_r = 2.0e-11\naperture_f = {-clock.APERTURE_EARLY + 1e-13}\n",
])
def test_aperture_log_garbled_or_unbracketed_fails(log):
    with pytest.raises(clock.ClockError):
        clock.aperture(log)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    def failing(*args, **kwargs):
        return subprocess.CompletedProcess(args, 1, "", "error: no such file")
    monkeypatch.setattr(clock.subprocess, "run", failing)
    with pytest.raises(clock.ClockError):
        clock.run_deck(tmp_path, "clock_sweep", "title\n.end\n")


SLICER = Path(__file__).resolve().parent.parent / "circuits" / "slicer.sp"


def test_decks_hold_the_lane_sources_and_loads():
    text, probes, stop = clock.sweep_deck("header.spice", SLICER, VDD, 1.45)
    for line in clock.lane.clock_source("ckq_p", "ckq_p", 90, False).splitlines():
        assert line in text
    assert text.count(" slicer\n") == 4 and "slicer_load" not in text
    assert "xdmx_ckd ckdb ckdl vdd 0 ckinv" in text
    assert "xdmx_ckdb ckd ckdbl vdd 0 ckinv" in text
    assert abs(stop - tstop()) < 1e-15
    # window 20 carries data code 20 and edge code 36, whose quadrant lines are 1 1
    levels = clock.code_lines()
    assert levels["pid_quad0"][20] == 1 and levels["pid_quad1"][20] == 0
    assert levels["pie_quad0"][20] == 1 and levels["pie_quad1"][20] == 1
    aperture = clock.aperture_deck("header.spice", "cells.spice", VDD, 1.45)
    assert aperture.count(" slicer\n") == 2


def test_slicer_inputs_sit_at_the_given_common_mode():
    aperture = clock.aperture_deck("header.spice", "cells.spice", VDD, 1.5056)
    assert "vpr pr_src 0 pulse(1.4556 1.5556 " in aperture
    assert "vnr nr_src 0 pulse(1.5556 1.4556 " in aperture
    assert "vpf pf_src 0 pulse(1.5556 1.4556 " in aperture
    assert "alter @vpr[pulse] = [ 1.4556 1.5556 $&tr" in aperture
    assert "alter @vnf[pulse] = [ 1.4556 1.5556 $&tf" in aperture
    assert "1.4 " not in aperture and "1.5 " not in aperture
    text, _, _ = clock.sweep_deck("header.spice", SLICER, VDD, 1.3761)
    assert "vinp inp_src 0 1.4261" in text
    assert "vinn inn_src 0 1.3261" in text


@pytest.mark.parametrize("common", [None, "nope", float("nan"), 0.0, 1505.6, VDD])
def test_missing_or_implausible_common_mode_fails(common, tmp_path, monkeypatch):
    with pytest.raises(clock.ClockError):
        clock.aperture_deck("header.spice", "cells.spice", VDD, common)
    with pytest.raises(clock.ClockError):
        clock.sweep_deck("header.spice", SLICER, VDD, common)

    def no_run(*args, **kwargs):
        raise AssertionError("a deck ran without a common mode")
    monkeypatch.setattr(clock, "run_deck", no_run)
    with pytest.raises(clock.ClockError):
        clock.measure_clock(SLICER, SLICER, tmp_path, VDD, common)


def test_aperture_log_with_a_failed_measure_fails():
    log = (" meas tran qfp find v(q_f) at=3.7e-09 failed!\n"
           "aperture_r = 2.0e-11\naperture_f = 3.0e-11\n")
    with pytest.raises(clock.ClockError):
        clock.aperture(log)
