import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("demux_margin", ROOT / "benches" / "demux_margin.py")
demux_margin = importlib.util.module_from_spec(spec)
spec.loader.exec_module(demux_margin)

VDD = 1.8
STEP = 1e-12


def square(time, period, rise_at):
    """Clock with 20 ps linear edges whose rising crossings fall at rise_at + k * period."""
    phase = np.mod(time - rise_at + 10e-12, period)
    wave = np.clip(phase / 20e-12, 0, 1) * VDD
    falling = np.clip((phase - period / 2) / 20e-12, 0, 1) * VDD
    return wave - falling


def steps(time, changes):
    """Data toggling at each time in changes, 20 ps edges centred on the change."""
    wave = np.zeros_like(time)
    for index, when in enumerate(changes):
        ramp = np.clip((time - when + 10e-12) / 20e-12, 0, 1) * VDD
        wave = wave + ramp if index % 2 == 0 else wave - ramp
    return wave


def test_window_known_answer():
    time = np.arange(0, 5e-9, STEP)
    clock = square(time, 1e-9, 0.5e-9)
    data = steps(time, [0.2e-9, 1.7e-9, 3.35e-9])
    setup, hold = demux_margin.flop_windows(time, data, clock, VDD / 2)
    # closest before an edge: 3.5 - 3.35 = 150 ps; closest after: 1.7 - 1.5 = 200 ps
    assert setup == pytest.approx(150e-12, abs=1e-12)
    assert hold == pytest.approx(200e-12, abs=1e-12)


def test_falling_clock_gives_other_answer():
    time = np.arange(0, 5e-9, STEP)
    clock = square(time, 1e-9, 0.5e-9)
    data = steps(time, [0.2e-9, 1.7e-9, 3.35e-9])
    rising = demux_margin.flop_windows(time, data, clock, VDD / 2, start=0.25e-9)
    falling = demux_margin.flop_windows(time, data, VDD - clock, VDD / 2, start=0.25e-9)
    assert falling[0] == pytest.approx(300e-12, abs=1e-12)
    assert falling[1] == pytest.approx(350e-12, abs=1e-12)
    assert rising != pytest.approx(falling)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_stage_takes_worst_flop_in_either_order(order):
    time = np.arange(0, 5e-9, STEP)
    waves = {
        "clock": square(time, 1e-9, 0.5e-9),
        "early": steps(time, [0.2e-9, 2.1e-9]),
        "late": steps(time, [0.4e-9, 2.45e-9]),
    }
    pins = [("early", "clock"), ("late", "clock")]
    pins = [pins[i] for i in order]
    result = demux_margin.stage_margins(time, waves, VDD / 2, 30e-12, 20e-12, {"stage": pins}, start=0)
    setup, hold = result["stage"]
    # early: setup 300, hold 600; late: setup 50, hold 950; less the needs 30 and 20
    assert setup == pytest.approx(20e-12, abs=1e-12)
    assert hold == pytest.approx(580e-12, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_margins_take_the_smallest_of_each_in_either_order(order):
    stages = [("retime", (120e-12, 640e-12)), ("stage1", (410e-12, 180e-12)), ("output", (900e-12, 870e-12))]
    margins = dict(stages[::order])
    setup, hold = demux_margin.worst_margins(margins)
    assert setup == pytest.approx(120e-12)
    assert hold == pytest.approx(180e-12)


def test_worst_margins_of_nothing_fail():
    with pytest.raises(demux_margin.BenchError):
        demux_margin.worst_margins({})


def test_change_delay_known_answer():
    time = np.arange(0, 5e-9, STEP)
    clock = square(time, 1e-9, 0.5e-9)
    data = steps(time, [0.85e-9, 1.8e-9, 3.9e-9])
    assert demux_margin.change_delay(time, data, clock, VDD / 2) == pytest.approx(400e-12, abs=1e-12)
    falling = demux_margin.change_delay(time, data, VDD - clock, VDD / 2)
    assert falling == pytest.approx(900e-12, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_launch_window_takes_both_ends_in_either_order(order):
    time = np.arange(0, 5e-9, STEP)
    clock = square(time, 2e-9, 0.0)
    early = steps(time, [1.1e-9, 3.1e-9])
    late = steps(time, [1.25e-9, 3.25e-9])
    outputs = [early, late][::order]
    low, high = demux_margin.launch_window(time, outputs, clock, VDD / 2)
    assert low == pytest.approx(100e-12, abs=1e-12)
    assert high == pytest.approx(250e-12, abs=1e-12)
    with pytest.raises(demux_margin.BenchError):
        demux_margin.launch_window(time, outputs, clock, VDD / 2, start=4e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_change_before_the_edge_is_negative(order):
    time = np.arange(0, 5e-9, STEP)
    clock = square(time, 2e-9, 0.0)
    before = steps(time, [0.99e-9, 2.99e-9])
    after = steps(time, [1.03e-9, 3.03e-9])
    low, high = demux_margin.launch_window(time, [before, after][::order], clock, VDD / 2)
    assert low == pytest.approx(-10e-12, abs=1e-12)
    assert high == pytest.approx(30e-12, abs=1e-12)


def test_missing_pin_fails():
    time = np.arange(0, 2e-9, STEP)
    waves = {"clock": square(time, 1e-9, 0.5e-9)}
    with pytest.raises(demux_margin.BenchError):
        demux_margin.stage_margins(time, waves, VDD / 2, 0, 0, {"stage": [("data", "clock")]}, start=0)


def test_quiet_data_fails():
    time = np.arange(0, 3e-9, STEP)
    clock = square(time, 1e-9, 0.5e-9)
    with pytest.raises(demux_margin.BenchError):
        demux_margin.flop_windows(time, np.zeros_like(time), clock, VDD / 2)


def test_requirement_takes_worse_polarity(tmp_path):
    path = tmp_path / "req.txt"
    for rise, fall in ((31e-12, 12e-12), (12e-12, 31e-12)):
        path.write_text(
            f"setup_rise {rise} 1 0\nsetup_fall {fall} 1 0\nhold_rise {fall} 1 0\nhold_fall {rise} 1 0\n"
        )
        assert demux_margin.read_requirement(path) == pytest.approx((31e-12, 31e-12))


@pytest.mark.parametrize(
    "text",
    [
        "setup_rise 3e-11 1 0\nsetup_fall 2e-11 1 0\nhold_rise 1e-11 1 0\n",
        "setup_rise 3e-11 0 0\nsetup_fall 2e-11 1 0\nhold_rise 1e-11 1 0\nhold_fall 1e-11 1 0\n",
        "setup_rise 3e-11 1 1\nsetup_fall 2e-11 1 0\nhold_rise 1e-11 1 0\nhold_fall 1e-11 1 0\n",
        "setup_rise   \nsetup_fall   \nhold_rise   \nhold_fall   \n",
    ],
)
def test_bad_requirement_fails(tmp_path, text):
    path = tmp_path / "req.txt"
    path.write_text(text)
    with pytest.raises(demux_margin.BenchError):
        demux_margin.read_requirement(path)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n" + "0 1 2\n" * 50 + "1e-9 x 2\n")
    with pytest.raises(demux_margin.BenchError):
        demux_margin.read_waves(path)
    with pytest.raises(demux_margin.BenchError):
        demux_margin.read_waves(tmp_path / "absent.txt")


def words_from_pattern(first, count, data, edge, swap_edges=False):
    words = []
    for word in range(count):
        base = first + 8 * word
        d = data[base:base + 8]
        e = edge[base:base + 8]
        if swap_edges:
            e = e[1:] + e[:1]
        words.append((20e-9 + 4e-9 * word, list(d), list(e)))
    return words


def test_function_known_answer():
    data, edge = demux_margin.bench_pattern()
    words = words_from_pattern(37, 12, data, edge)
    errors, pairing, latency = demux_margin.check_function(words, data, edge)
    assert (errors, pairing) == (0, 0)
    decision = demux_margin.FIRST_DECISION + 37 * demux_margin.UI
    assert latency["d0"] == pytest.approx(20e-9 - decision)
    assert latency["e0"] - latency["d0"] == pytest.approx(250e-12)


def test_edge_shifted_against_data_counts_pairing():
    data, edge = demux_margin.bench_pattern()
    words = words_from_pattern(37, 12, data, edge, swap_edges=True)
    errors, pairing, _ = demux_margin.check_function(words, data, edge)
    assert pairing > 20


def test_flipped_bit_counts_once():
    data, edge = demux_margin.bench_pattern()
    words = words_from_pattern(37, 12, data, edge)
    words[3][1][5] ^= 1
    errors, pairing, _ = demux_margin.check_function(words, data, edge)
    assert (errors, pairing) == (1, 0)


@pytest.mark.parametrize("latency, cycles", [
    ({"e0": 8.43e-9, "d7": 4.68e-9}, 2),
    ({"d7": 4.68e-9, "e0": 8.43e-9}, 2),
    ({"e0": 8.0e-9}, 2),
    ({"e0": 7.99e-9}, 1),
    ({"e0": 3.9e-9, "d0": 0.5e-9}, 0),
])
def test_pipeline_takes_the_earliest_decision(latency, cycles):
    assert demux_margin.pipeline_cycles(latency) == cycles


@pytest.mark.parametrize("latency", [{}, {"e0": 8.4e-9, "d7": -1e-12}])
def test_pipeline_without_a_sound_latency_fails(latency):
    with pytest.raises(demux_margin.BenchError):
        demux_margin.pipeline_cycles(latency)
