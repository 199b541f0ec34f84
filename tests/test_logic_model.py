import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from model import logic  # noqa: E402
from model.logic import (BITS_HI, BITS_LO, BUSY, CHECK_EN, CTRL, ERRORS, FFE, FREQ, INT_EN,  # noqa: E402
                         LOCK_MARGIN, LOCKED, LOOP_EN, LOOP_GAIN, MARGIN, OFFSET_DE, ONES,
                         ONES_SEL, PI_CODE, PI_OVERRIDE, PRBS_SYNC, SEQ_LOCK, SEQ_TRIM, START,
                         STATUS, TIMED_OUT, TIMEOUT, TRACKING, TRIM_RAIL, RxModel)
from synthetic_link import SyntheticLink, prbs7_bits  # noqa: E402


class ScriptedLink:
    def __init__(self, words):
        self.words = words
        self.calls = []

    def cycle(self, data_code, edge_code, tap, dly, off):
        self.calls.append((data_code, edge_code, tap, dly, dict(off)))
        word = self.words(len(self.calls) - 1) if callable(self.words) else self.words
        return word


def prbs_words(count, flip=None):
    bits = prbs7_bits(8 * count + 127)
    for position in [flip] if isinstance(flip, int) else flip or []:
        bits[position] ^= 1
    return [sum(bits[8 * index + bit] << bit for bit in range(8)) for index in range(count)]


def run_sequence(rx, seq, limit=200, control=0):
    rx.write(CTRL, control | START | seq << 4)
    for _ in range(limit):
        rx.wait(64)
        if not rx.read(STATUS) & BUSY:
            break
    rx.wait(4)
    return rx.read(STATUS)


def test_reset_values():
    rx = RxModel(ScriptedLink((0, 0)))
    assert rx.read(LOOP_GAIN) == 0x17
    assert rx.read(TIMEOUT) == 0x40
    assert rx.read(LOCK_MARGIN) == 0x0C
    assert rx.read(CTRL) == 0
    assert rx.read(STATUS) == 0


@pytest.mark.parametrize("edges, direction", [("late", -1), ("early", +1)])
def test_detector_moves_code(edges, direction):
    # every bit of 0x55 toggles, and the edge sample equal to the new bit means late
    data = 0x55
    edge_word = data if edges == "late" else ((data << 1) & 0xFF)
    rx = RxModel(ScriptedLink((data, edge_word)))
    rx.write(LOOP_GAIN, 9)
    rx.write(CTRL, LOOP_EN)
    rx.wait(40)
    moved = ((rx.read(PI_CODE) + 32) % 64) - 32
    assert 15 <= direction * moved <= 22
    assert rx.read(FREQ) == 0


def test_integral_moves_freq_and_step_is_clamped():
    rx = RxModel(ScriptedLink((0x55, 0xAA)))
    rx.write(LOOP_GAIN, 0x5 << 4 | 10)
    rx.write(CTRL, LOOP_EN | INT_EN)
    codes = []
    for _ in range(60):
        rx.wait(1)
        codes.append(rx.code)
    # the integral stops at half a step a cycle, and a whole-step proportional term meets the clamp
    assert rx.read(FREQ) == 511
    assert all(((later - earlier) % 64) in (0, 1) for earlier, later in zip(codes, codes[1:]))


def test_override_loads_code():
    rx = RxModel(ScriptedLink((0x55, 0x55)))
    rx.write(PI_CODE, 37)
    rx.write(CTRL, LOOP_EN | PI_OVERRIDE)
    rx.wait(40)
    assert rx.read(PI_CODE) == 37
    assert rx.link.calls[-1][:2] == (37, (37 + 16) % 64)

    # the interpolators walk there the short way, one step or one quadrant line a cycle
    codes = [call[0] for call in rx.link.calls]
    assert all(((later - earlier) % 64) in (0, 63) for earlier, later in zip(codes, codes[1:]))
    assert codes.count(48) == 2 and codes.count(47) == 1


def test_checker_clean_stream():
    words = prbs_words(400)
    rx = RxModel(ScriptedLink(lambda index: (words[index], 0)))
    rx.write(CTRL, CHECK_EN)
    rx.wait(10)
    assert rx.read(STATUS) & PRBS_SYNC
    rx.write(ERRORS, 0)
    rx.wait(300)
    assert rx.read(ERRORS) == 0
    low = rx.read(BITS_LO)
    assert low | rx.read(BITS_HI) << 16 == 8 * 304


def test_checker_one_flipped_bit():
    words = prbs_words(400, flip=8 * 200 + 3)
    rx = RxModel(ScriptedLink(lambda index: (words[index], 0)))
    rx.write(CTRL, CHECK_EN)
    rx.wait(10)
    rx.write(ERRORS, 0)
    rx.wait(350)
    assert rx.read(ERRORS) == 1
    assert rx.read(STATUS) & PRBS_SYNC


@pytest.mark.parametrize("flips, hunts", [(3, False), (4, True)])
def test_sync_lost_at_four_errors_in_a_cycle(flips, hunts):
    words = prbs_words(400, flip=[8 * 200 + 2 * bit for bit in range(flips)])
    rx = RxModel(ScriptedLink(lambda index: (words[index], 0)))
    rx.write(CTRL, CHECK_EN)
    rx.wait(10)
    rx.write(ERRORS, 0)
    lost = False
    for _ in range(350):
        rx.wait(1)
        lost |= not rx.sync
    assert rx.read(ERRORS) == flips
    assert lost == hunts


def test_run_rule_boundary():
    # three zeros carried in: the word's four low zeros end a run of seven, the fifth would be the eighth
    mask, last, length = logic.RUNS[(0 * 9 + 3) << 8 | 0xF0]
    assert (mask, last, length) == (0, 1, 4)
    mask, last, length = logic.RUNS[(0 * 9 + 4) << 8 | 0xF0]
    assert (mask, last, length) == (0x08, 1, 4)


@pytest.mark.parametrize("word", [0x00, 0xFF])
def test_constant_input_counts_each_bit_once(word):
    # ones keep the checker loading and losing its state, so a bit can be both a prediction error
    # and a run error, and it still counts once
    rx = RxModel(ScriptedLink((word, 0)))
    rx.write(CTRL, CHECK_EN)
    # the write, the error mask and its count each pass a register first
    rx.wait(3)
    cycles, errors = rx.cycles, rx.errors
    rx.wait(100)
    assert rx.errors - errors == 8 * (rx.cycles - cycles)
    if word == 0:
        assert not rx.read(STATUS) & PRBS_SYNC


def test_errors_saturate():
    rx = RxModel(ScriptedLink((0x00, 0)))
    rx.write(CTRL, CHECK_EN)
    rx.wait(8300)
    assert rx.read(ERRORS) == 0xFFFF
    rx.write(ERRORS, 0)
    assert rx.read(ERRORS) == 8


@pytest.mark.parametrize("select, ones", [(0, 768), (1, 512), (2, 256), (3, 0)])
def test_ones_counter(select, ones):
    rx = RxModel(ScriptedLink((0x2F, 0x01)))
    rx.write(ONES_SEL, select)
    rx.wait(600)
    assert rx.read(ONES) == ones


def test_margin_moves_data_thresholds_only():
    rx = RxModel(ScriptedLink((0, 0)))
    for index, code in enumerate((60, -60, 5, -5)):
        rx.write(OFFSET_DE + index, code & 0x7F)
    rx.write(MARGIN, 10)
    # the port, the move and the outputs are each registered
    rx.wait(4)
    assert rx.link.calls[-1][4] == {"de": 63, "do": -50, "ee": 5, "eo": -5}
    rx.write(MARGIN, -10 & 0x7F)
    rx.wait(4)
    assert rx.link.calls[-1][4] == {"de": 50, "do": -64, "ee": 5, "eo": -5}
    assert rx.read(MARGIN) == 0xFFF6


@pytest.mark.parametrize("offsets", [{"de": 10.0, "do": -12.0, "ee": 31.0, "eo": -77.0},
                                     {"de": -77.0, "do": 31.0, "ee": -12.0, "eo": 10.0}])
def test_trim_lands_within_one_code(offsets):
    link = SyntheticLink(seed=5, light="dc", offsets_mv={slicer: (value, value)
                                                         for slicer, value in offsets.items()})
    rx = RxModel(link)
    for index, slicer in enumerate(logic.SLICERS):
        rx.write(ONES_SEL, index)
        status = run_sequence(rx, SEQ_TRIM)
        assert not status & (BUSY | TRIM_RAIL)
        code = logic.signed(rx.read(OFFSET_DE + index), 7)
        assert abs(code + offsets[slicer] / link.lsb) <= 1.0


@pytest.mark.parametrize("offset, code", [(300.0, -64), (-300.0, 63)])
def test_trim_rails_each_sign(offset, code):
    link = SyntheticLink(seed=5, light="dc", offsets_mv={"do": (offset, offset)})
    rx = RxModel(link)
    rx.write(ONES_SEL, 1)
    status = run_sequence(rx, SEQ_TRIM)
    assert status & TRIM_RAIL
    assert logic.signed(rx.read(OFFSET_DE + 1), 7) == code


def test_trim_in_range_at_the_rail_code_is_not_railed():
    link = SyntheticLink(seed=5, light="dc", offsets_mv={"de": (157.0, 157.0)})
    rx = RxModel(link)
    status = run_sequence(rx, SEQ_TRIM)
    assert not status & TRIM_RAIL
    assert logic.signed(rx.read(OFFSET_DE), 7) in (-63, -64)


def test_lock_on_data():
    rx = RxModel(SyntheticLink(seed=2, light="data"))
    rx.write(FFE, 8 | 3 << 4)
    status = run_sequence(rx, SEQ_LOCK, control=CHECK_EN)
    assert status & LOCKED and not status & (TIMED_OUT | TRACKING)
    assert rx.read(CTRL) & (LOOP_EN | INT_EN) == LOOP_EN | INT_EN
    rx.wait(64)
    rx.write(ERRORS, 0)
    rx.wait(1000)
    assert rx.read(ERRORS) == 0


def test_lock_without_checker_reports_tracking():
    rx = RxModel(SyntheticLink(seed=2, light="data"))
    rx.write(FFE, 8 | 3 << 4)
    status = run_sequence(rx, SEQ_LOCK)
    assert status & TRACKING and not status & (LOCKED | TIMED_OUT)


def test_dark_input_times_out_and_never_locks():
    rx = RxModel(SyntheticLink(seed=2, light="dark"))
    rx.write(TIMEOUT, 8)
    rx.write(CTRL, START | SEQ_LOCK << 4)
    seen = 0
    for _ in range(8 * 256 + 64):
        rx.wait(1)
        seen |= rx.status()
    assert not seen & LOCKED
    assert rx.status() & TIMED_OUT and not rx.status() & BUSY


def test_start_clears_flags():
    rx = RxModel(SyntheticLink(seed=2, light="dark"))
    rx.write(TIMEOUT, 1)
    assert run_sequence(rx, SEQ_LOCK) & TIMED_OUT
    rx.write(CTRL, START | SEQ_LOCK << 4)
    rx.wait(2)
    assert rx.status() & (BUSY | TIMED_OUT) == BUSY


def interpolator_lines(code, quarter):
    step = code & 15
    ones = 16 - step if code & 16 else step
    return (1 << ones) - 1, quarter ^ (quarter >> 1)


def test_quadrant_lines_change_only_on_an_edge_of_their_own():
    rx = RxModel(ScriptedLink((0x55, 0x55)))
    rx.write(CTRL, PI_OVERRIDE)
    states = []
    for target in (40, 8, 33, 60, 2, 62, 17, 15):
        rx.write(PI_CODE, target)
        for _ in range(48):
            rx.wait(1)
            states.append((rx.applied, rx.quarter))
    assert [states[48 * index + 47][0] for index in range(8)] == [40, 8, 33, 60, 2, 62, 17, 15]

    flips = 0
    for shift in (0, 16):
        lines = [interpolator_lines((code + shift) % 64, (quarter + shift // 16) % 4) for code, quarter in states]
        for (before, quad_before), (after, quad_after) in zip(lines, lines[1:]):
            assert bin(before ^ after).count("1") <= 1
            if quad_before != quad_after:
                flips += 1
                assert before == after
                assert before == (0xFFFF if quad_before ^ quad_after == 1 else 0)
    assert flips >= 20


class DriftingLink:
    """PRBS7 words whose transitions vote early and late in turn, every period-th cycle all early,
    so the integral climbs by about 2 * 256 / period over a trained window."""

    def __init__(self, period):
        self.period = period
        self.bits = prbs7_bits(127)
        self.calls = 0
        self.leftover = 1

    def cycle(self, data_code, edge_code, tap, dly, off):
        first = 8 * self.calls
        data = [self.bits[(first + bit) % 127] for bit in range(8)]
        previous = [self.bits[(first + bit - 1) % 127] for bit in range(8)]
        forced = self.calls % self.period == 0
        self.calls += 1

        # an odd count of transitions leaves one vote over, whose sign turns from cycle to cycle
        sign = 1 if forced else self.leftover
        edges, net = 0, 0
        for bit in range(8):
            if data[bit] == previous[bit]:
                continue
            early = forced or sign > 0
            edges |= (previous[bit] if early else data[bit]) << bit
            net += 1 if early else -1
            if not forced:
                sign = -sign
        if net and not forced:
            self.leftover = -self.leftover
        return sum(bit << index for index, bit in enumerate(data)), edges


def lock_status(link, timeout):
    rx = RxModel(link)
    rx.write(TIMEOUT, timeout)
    rx.write(CTRL, CHECK_EN | START | SEQ_LOCK << 4)
    seen = 0
    cycles = 0
    while True:
        rx.wait(16)
        cycles += 16
        seen |= rx.status()
        if not rx.status() & BUSY:
            return seen, cycles, rx


def test_lock_needs_two_trained_windows():
    seen, cycles, _ = lock_status(DriftingLink(10 ** 9), 64)
    assert seen & LOCKED
    assert 2 * (3 * 256 + logic.GAP_CYCLES) <= cycles < 2 * (3 * 256 + logic.GAP_CYCLES) + 64


@pytest.mark.parametrize("period, locks", [(20, True), (10, False)])
def test_trained_window_bounds_the_integral_drift(period, locks):
    # about 26 and 51 of integral change a trained window, against a bound of 40
    seen, _, _ = lock_status(DriftingLink(period), 12)
    assert bool(seen & LOCKED) == locks


def test_integral_at_its_limit_does_not_lock():
    # the drift of 51 a window reaches the limit within ten rounds, where it stops moving
    seen, _, rx = lock_status(DriftingLink(10), 64)
    assert rx.freq == logic.FREQ_LIMIT
    assert not seen & LOCKED and seen & TIMED_OUT
