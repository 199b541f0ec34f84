import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "rtl"))
import logic_bench  # noqa: E402
from loop_figures import FigureError, loop_latency, response_cycles, slew, unwrapped  # noqa: E402


def test_unwrapped_takes_the_short_way_round():
    assert unwrapped([62, 63, 0, 1]) == [0, 1, 2, 3]
    assert unwrapped([1, 0, 63, 60]) == [0, -1, -2, -5]


@pytest.mark.parametrize("codes", [[], [3, 64], [-1, 2]])
def test_unwrapped_refuses_garbled_codes(codes):
    with pytest.raises(FigureError):
        unwrapped(codes)


def stepped_run(reference, at, latency):
    codes = list(reference)
    codes[at + latency] = (codes[at + latency] + 1) % 64
    return codes


def test_response_counts_from_the_step():
    reference = [10, 11, 10, 11, 10, 11, 10, 11, 10, 11, 10, 11]
    assert response_cycles(reference, stepped_run(reference, 3, 6), 3) == 6
    assert response_cycles(reference, stepped_run(reference, 3, 0), 3) == 0


def test_response_refuses_runs_that_differ_before_the_step():
    reference = [10] * 12
    with pytest.raises(FigureError):
        response_cycles(reference, stepped_run(reference, 5, -2), 5)


def test_response_refuses_a_step_that_moves_nothing():
    with pytest.raises(FigureError):
        response_cycles([10] * 12, [10] * 12, 4)


@pytest.mark.parametrize("at", [-1, 12])
def test_response_refuses_a_step_outside_the_run(at):
    with pytest.raises(FigureError):
        response_cycles([10] * 12, [10] * 12, at)


@pytest.mark.parametrize("order", [(6, 7), (7, 6)])
def test_latency_is_the_least_response(order):
    reference = [20] * 40
    runs = [(4 + 10 * index, stepped_run(reference, 4 + 10 * index, latency)) for index, latency in enumerate(order)]
    assert loop_latency(reference, runs) == 6


def test_latency_needs_runs():
    with pytest.raises(FigureError):
        loop_latency([20] * 40, [])


def test_slew_known_answers():
    rising = [(n // 2) % 64 for n in range(401)]
    assert slew(rising, 100) == pytest.approx(0.5, abs=0.01)
    falling = [(-n // 8) % 64 for n in range(801)]
    assert slew(falling, 0) == pytest.approx(-0.125, abs=0.002)


def test_slew_refuses_too_few_cycles():
    with pytest.raises(FigureError):
        slew([1, 2, 3], 2)


def loop_outcomes(latency=6, copy=7, slew_free=0.62, slew_held=0.12):
    return [{"name": "loop_latency", "latency": latency, "latency_copy": copy},
            {"name": "loop_slew", "slew": slew_free, "slew_held": slew_held}]


def test_loop_figures_name_each_value():
    assert logic_bench.loop_figures(loop_outcomes()) == {
        "loop_latency_cycles": 6, "loop_latency_copy_cycles": 7,
        "slew_steps_per_cycle": 0.62, "slew_held_steps_per_cycle": 0.12}


def test_loop_figures_leave_out_a_case_that_gave_none():
    figures = logic_bench.loop_figures([{"name": "loop_slew", "passed": False}])
    assert figures == {}


from logic_cases import OneSided, Probe  # noqa: E402
from model import logic  # noqa: E402
from model.link import Link, synthetic_params  # noqa: E402


class Counter:
    light = "data"

    def __init__(self):
        self.delays = []
        self.calls = 0

    def delay_data(self, ps):
        self.delays.append((self.calls, ps))

    def cycle(self, data_code, edge_code, tap, dly, off):
        self.calls += 1
        return 0x0F, 0xF0


def test_probe_steps_once_at_its_cycle_and_swaps_words():
    link = Counter()
    probe = Probe(link, step_at=3, step_ps=-250.0)
    words = [probe.cycle(code, 0, 0, 0, {}) for code in range(6)]
    assert link.delays == [(3, -250.0)]
    assert probe.codes == list(range(6))
    assert words[0] == (0x0F, 0xF0)
    probe.swapped = True
    assert probe.cycle(0, 0, 0, 0, {}) == (0xF0, 0x0F)


@pytest.mark.parametrize("direction", [1, -1])
def test_one_sided_words_drive_the_copy_one_way(direction):
    stub = OneSided(direction)
    rx = logic.RxModel(stub)
    rx.write(logic.LOOP_GAIN, 10)
    rx.write(logic.CTRL, logic.LOOP_EN)
    begin = len(stub.codes)
    rx.wait(200)
    assert direction * slew(stub.codes[begin:], 20) == pytest.approx(16 / 17, abs=0.02)


def test_delay_data_equals_a_later_start():
    params = synthetic_params()
    later = Link(params, seed=4, start_ps=250.0)
    delayed = Link(params, seed=4)
    delayed.delay_data(250.0)
    offsets = dict.fromkeys(("de", "do", "ee", "eo"), 0)
    for cycle in range(40):
        assert later.cycle(cycle % 64, (cycle + 16) % 64, 8, 3, offsets) == delayed.cycle(
            cycle % 64, (cycle + 16) % 64, 8, 3, offsets)
