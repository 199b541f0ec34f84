import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import lanemeas  # noqa: E402
from model.eye import eye_height_mv  # noqa: E402
from model.link import CLOCK_ORIGIN, DATA_START, UI, Link, LinkParams, ParamsError, Sampler, Pulses  # noqa: E402

PEAK_PS = 1000.0
HEIGHT_MV = 100.0
OFF = {"de": 0, "do": 0, "ee": 0, "eo": 0}


def triangle(centre_ps, height_mv, half_width_ps=UI * 1e12, points=600):
    time = np.arange(points) * 10.0
    return height_mv * np.clip(1 - np.abs(time - centre_ps) / half_width_ps, 0, None)


def known_params(**changes):
    # each bit's pulse is a triangle one UI either side of 1000 ps; the post tap is the same
    # triangle one UI later, and alpha*G reaches 0.5 at the top code
    code = np.arange(64)
    do = (PEAK_PS - CLOCK_ORIGIN * 1e12 + code * 15.625) % 1000
    ee = (np.roll(do, 16) - 250) % 1000
    terms = dict(
        corner="known", temperature_c=27.0, vdd=1.8, generated_by="tests", dt_ps=10.0,
        main_mv=triangle(PEAK_PS, HEIGHT_MV), post_mv=[triangle(PEAK_PS + 500, HEIGHT_MV)] * 8,
        alpha_g=np.arange(16) / 30, crosstalk_main_mv=np.zeros((2, 600)), crosstalk_post_mv=np.zeros((2, 8, 600)),
        offset_mv={slicer: [0.0, 0.0] for slicer in ("de", "do", "ee", "eo")},
        threshold_mv={slicer: 0.0 for slicer in ("de", "do", "ee", "eo")},
        dac_weight_mv={slicer: [2.0 * 2 ** bit for bit in range(6)] + [-128.0] for slicer in ("de", "do", "ee", "eo")},
        noise_mv=np.zeros((16, 8)), clock_ps={"do": do, "de": (do + 500) % 1000, "ee": ee, "eo": (ee + 500) % 1000},
        slicer_noise_mv=0.0, jitter_ps=0.0)
    terms.update(changes)
    return LinkParams(**terms)


def run(link, cycles, data_code=0, tap=0, dly=0, off=OFF, edge_shift=0):
    words = [link.cycle(data_code, (data_code + 16 + edge_shift) % 64, tap, dly, off) for _ in range(cycles)]
    bits = lambda value: [(value >> bit) & 1 for bit in range(8)]  # noqa: E731
    return (np.array([bits(d) for d, _ in words]).ravel(), np.array([bits(e) for _, e in words]).ravel())


def test_eye_height_known_answer():
    params = known_params()
    assert eye_height_mv(params, 0, 0, 0) == pytest.approx(2 * HEIGHT_MV, abs=0.5)
    # at alpha*G = 0.5 the levels are +-50 and +-150 mV
    assert eye_height_mv(params, 15, 0, 0) == pytest.approx(HEIGHT_MV, abs=0.5)
    # a quarter period late samples the crossing, where a transition gives zero
    assert eye_height_mv(params, 0, 0, 16) == pytest.approx(0.0, abs=0.5)


def test_sample_values_at_the_peak():
    params = known_params()
    pulses = Pulses(params)
    sampler = Sampler(pulses, neighbours=False)
    sampler.modulate(0, True)
    bits = 2 * lanemeas.prbs7(127) - 1
    instants = DATA_START + PEAK_PS * 1e-12 + np.arange(40, 60) * UI
    levels, taken = sampler.general(sampler.bins(instants, DATA_START), 12, 0)
    assert np.array_equal(taken, np.arange(40, 60))
    expected = HEIGHT_MV * 1e-3 * (bits[40:60] - 12 / 30 * bits[39:59])
    assert np.allclose(levels, expected, atol=1e-6)


def test_decisions_follow_the_pattern_and_edges_lead_by_a_quarter_period():
    link = Link(known_params(), neighbours=False)
    data, edges = run(link, 60)
    data, edges = data[80:], edges[80:]
    assert lanemeas.align(data, lanemeas.prbs7(127))[1] == 0
    # e[n] lies between d[n-1] and d[n], so it equals them wherever they agree
    errors, checked = lanemeas.edge_pairing(data, edges)
    assert checked > 100 and errors == 0
    assert link.bits == 480 and link.slips == 0

    # moved 125 ps early the edge sample follows d[n-1], moved late it follows d[n]
    early = run(Link(known_params(), neighbours=False), 60, edge_shift=-8)
    late = run(Link(known_params(), neighbours=False), 60, edge_shift=8)
    assert lanemeas.edge_lag_errors(early[0][80:], early[1][80:], 1) == 0
    assert lanemeas.edge_lag_errors(early[0][80:], early[1][80:], 0) > 50
    assert lanemeas.edge_lag_errors(late[0][80:], late[1][80:], 0) == 0
    assert lanemeas.edge_lag_errors(late[0][80:], late[1][80:], 1) > 50


def test_periodic_levels_equal_the_general_sum():
    params = known_params(crosstalk_main_mv=np.stack([triangle(900, 7.0), triangle(1300, -4.0)]))
    pulses = Pulses(params)
    sampler = Sampler(pulses, (130e-12, -170e-12))
    sampler.modulate(0, True)
    instants = DATA_START + np.linspace(40, 400, 333) * UI
    bins = sampler.bins(instants, DATA_START)
    general = sampler.general(bins, 9, 2)
    periodic = sampler(bins, 9, 2)
    assert np.allclose(general[0], periodic[0], atol=1e-12)
    assert np.array_equal(general[1], periodic[1])


@pytest.mark.parametrize("first, second", [(31, 0), (0, 31)])
def test_slip_counter_catches_a_dropped_and_a_doubled_bit(first, second):
    link = Link(known_params(), neighbours=False)
    run(link, 20, first)
    assert link.slips == 0
    run(link, 1, second)
    assert link.slips == 1
    run(link, 20, second)
    run(link, 1, first)
    assert link.slips == 2
    run(link, 20, first)
    assert link.slips == 2


@pytest.mark.parametrize("ppm", [300.0, -300.0])
def test_faster_sender_needs_a_falling_code(ppm):
    # 8 bits a cycle at 32 codes a UI; a sender at +ppm needs the code to fall by this much a cycle
    rate = -ppm * 1e-6 * 8 * 32
    tracked = Link(known_params(), ppm=ppm, neighbours=False)
    wrong = Link(known_params(), ppm=ppm, neighbours=False)
    for cycle in range(4000):
        code = int(np.floor(0.5 + cycle * rate)) % 64
        tracked.cycle(code, (code + 16) % 64, 0, 0, OFF)
        code = int(np.floor(0.5 - cycle * rate)) % 64
        wrong.cycle(code, (code + 16) % 64, 0, 0, OFF)
    assert tracked.slips == 0
    assert wrong.slips >= 6


def track(params, ppm, cycles=4000):
    link = Link(params, ppm=ppm, neighbours=False)
    rate = -ppm * 1e-6 * 8 * 32
    for cycle in range(cycles):
        code = int(np.floor(0.5 + cycle * rate)) % 64
        link.cycle(code, (code + 16) % 64, 0, 0, OFF)
    return link.slips


def test_swapped_quadrants_slip_where_a_good_map_tracks():
    # the middle quadrants change places, so the clock jumps a quarter period at three codes
    params = known_params()
    order = np.r_[0:16, 32:48, 16:32, 48:64]
    swapped = known_params(clock_ps={slicer: params.clock_ps[slicer][order] for slicer in params.clock_ps})
    assert track(params, 300.0) == 0
    assert track(swapped, 300.0) > 0


def test_offset_sign_and_code_step():
    # unmodulated light leaves zero at the slicer; a positive offset lifts it and a positive code
    # raises the threshold by two mV a step here
    def de_ones(extra, code, tap=0):
        link = Link(known_params(), neighbours=False, light="dc", extra_offset_mv={"de": extra}, pipeline=0)
        data, _ = run(link, 4, tap=tap, off=dict(OFF, de=code))
        return data[1::2].mean()

    assert de_ones((30.0, 30.0), 0) == 1.0
    assert de_ones((30.0, 30.0), 16) == 0.0
    assert de_ones((-30.0, -30.0), 0) == 0.0
    assert de_ones((-30.0, -30.0), -16) == 1.0
    # the path offset follows alpha*G between the lowest and highest tap codes
    assert de_ones((0.0, 40.0), 19, tap=15) == 1.0
    assert de_ones((0.0, 40.0), 21, tap=15) == 0.0
    assert de_ones((0.0, 40.0), 9, tap=7) == 1.0
    assert de_ones((0.0, 40.0), 10, tap=7) == 0.0
    assert de_ones((0.0, 40.0), 1, tap=0) == 0.0


def test_light_switches_between_cycles():
    link = Link(known_params(), neighbours=False)
    run(link, 40)
    link.light = "dark"
    run(link, 4)
    data, _ = run(link, 20)
    assert data.sum() == 0
    link.light = "data"
    run(link, 4)
    data, _ = run(link, 40)
    assert lanemeas.align(data, lanemeas.prbs7(127))[1] == 0


def test_noise_and_jitter_are_seeded():
    params = known_params(noise_mv=np.full((16, 8), 40.0), jitter_ps=30.0)
    first = run(Link(params, seed=5), 50)
    again = run(Link(params, seed=5), 50)
    other = run(Link(params, seed=6), 50)
    assert np.array_equal(first[0], again[0])
    assert not np.array_equal(first[0], other[0])


def test_parameters_round_trip(tmp_path):
    params = known_params()
    params.save(tmp_path / "link.json")
    loaded = LinkParams.load(tmp_path / "link.json")
    assert np.allclose(loaded.main_mv, params.main_mv)
    assert np.allclose(loaded.clock_ps["eo"], params.clock_ps["eo"])
    assert loaded.corner == "known"


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(ParamsError):
        LinkParams.load(tmp_path / "absent.json")
    (tmp_path / "garbled.json").write_text('{"corner": "tt", "main_mv": [1, 2,')
    with pytest.raises(ParamsError):
        LinkParams.load(tmp_path / "garbled.json")
    data = known_params().to_json()
    del data["noise_mv"]
    with pytest.raises(ParamsError):
        LinkParams.from_json(data)
    data = known_params().to_json()
    data["post_mv"] = data["post_mv"][:7]
    with pytest.raises(ParamsError):
        LinkParams.from_json(data)
    data = known_params().to_json()
    data["clock_ps"]["de"][7] = 1000.0
    with pytest.raises(ParamsError):
        LinkParams.from_json(data)
    data = known_params().to_json()
    data["clock_ps"]["ee"] = data["clock_ps"]["ee"][:63]
    with pytest.raises(ParamsError):
        LinkParams.from_json(data)
    data = known_params().to_json()
    data["dac_weight_mv"]["eo"] = [-value for value in data["dac_weight_mv"]["eo"]]
    with pytest.raises(ParamsError):
        LinkParams.from_json(data)


def brute_force_levels(params, tap, instants, bits):
    # every bit's pulse through one high-pass pole on a long grid, summed directly
    dt = params.dt_ps * 1e-12
    length = int((instants.max() - DATA_START) / dt) + 200
    pulse = np.zeros(length)
    composed = (params.main_mv - params.alpha_g[tap] * params.post_mv[0]) * 1e-3
    pulse[:composed.size] = composed
    tau = 1 / (2 * np.pi * params.coupling_hz)
    integral = np.zeros(length)
    for index in range(1, length):
        integral[index] = integral[index - 1] * np.exp(-dt / tau) + pulse[index] * dt / tau
    filtered = pulse - integral
    grid = np.arange(length) * dt
    levels = np.zeros(len(instants))
    for bit, value in enumerate(bits):
        age = instants - DATA_START - bit * UI
        inside = age >= 0
        levels[inside] += value * np.interp(age[inside], grid, filtered)
    return levels


@pytest.mark.parametrize("tap", [0, 15])
def test_baseline_wander_matches_a_direct_sum(tap):
    params = known_params(coupling_hz=5e6)
    pulses = Pulses(params)
    sampler = Sampler(pulses, neighbours=False)
    sampler.modulate(0, True)
    instants = DATA_START + (np.arange(60, 420, 7) + 0.37) * UI
    bits = 2 * np.resize(lanemeas.prbs7(127), 430) - 1
    expected = brute_force_levels(params, tap, instants, bits)
    level, _ = sampler.general(sampler.bins(instants, DATA_START), tap, 0)
    assert np.allclose(level, expected, atol=2e-5)
    # the wander is large enough here that leaving it out would miss by millivolts
    plain, _ = Sampler(Pulses(known_params()), neighbours=False).general(sampler.bins(instants, DATA_START), tap, 0)
    assert np.abs(plain - expected).max() > 2e-3


def test_steady_wander_equals_the_running_sum():
    params = known_params(coupling_hz=5e6)
    sampler = Sampler(Pulses(params), neighbours=False)
    sampler.modulate(0, True)
    late = DATA_START + (np.arange(3000, 3300, 3) + 0.61) * UI
    bins = sampler.bins(late, DATA_START)
    assert bins.min() >= sampler.steady_bin
    general = sampler.general(bins, 12, 3)
    periodic = sampler(bins, 12, 3)
    assert np.allclose(general[0], periodic[0], atol=1e-6)


def test_words_leave_the_demultiplexer_two_cycles_late():
    direct, held = (Link(known_params(), neighbours=False, seed=5, pipeline=cycles) for cycles in (0, 2))
    served = [[link.cycle(code % 64, (code + 16) % 64, 0, 0, OFF) for code in range(30)] for link in (direct, held)]
    assert served[1][:2] == [(0, 0), (0, 0)]
    assert served[1][2:] == served[0][:-2]
    assert len(set(served[0])) > 10


def test_inverted_link_flips_the_signal_and_keeps_the_offset():
    plain, inverted = (Link(known_params(), neighbours=False, pipeline=0, inverted=flag) for flag in (False, True))
    data, _ = run(plain, 60)
    data_inverted, _ = run(inverted, 60)
    assert np.array_equal(data_inverted[80:], 1 - data[80:])

    # unmodulated light leaves only the offset, which a swapped TIA and replica do not turn round
    def de_ones(flag):
        link = Link(known_params(), neighbours=False, light="dc", extra_offset_mv={"de": (30.0, 30.0)},
                    pipeline=0, inverted=flag)
        return run(link, 4)[0][1::2].mean()

    assert de_ones(False) == de_ones(True) == 1.0


class ArrayLink(Link):
    """The cycle in array form, one block of 32 normals drawn each cycle."""

    def cycle(self, data_code, edge_code, tap, dly, off):
        net, sigma = self._levels(tap, dly, off)[:2]
        self._advance(data_code)
        turns, code = divmod(self.code, 64)
        first = self.clock_periods * 1e-9 + turns * self.turn + CLOCK_ORIGIN + self.phase[code]
        first = (first - self.start) * self.scale
        random = self.rng.standard_normal(32)
        instants = self.instants[code, edge_code] + (first + 0.5)
        instants += self.jitter * random[:16]
        if self.sj_amplitude:
            instants -= self.sj_amplitude * np.sin(self.sj_omega * instants + self.sj_phase)
        bins = instants.astype(np.int64) if first > 2000 else np.floor(instants).astype(np.int64)
        level, taken = self.sampler(bins, tap, dly)
        level = level + sigma * random[16:]
        level += net
        d, e = ((level > 0) @ self.pack).tolist()
        for bit in taken[self.data_positions].tolist():
            if self.last_taken is not None and bit != self.last_taken + 1:
                self.slips += 1
            self.last_taken = bit
        self.bits += 8
        self.clock_periods += 4
        return d, e


@pytest.mark.parametrize("settings", [dict(ppm=300.0), dict(sj_uipp=0.8, ppm=-300.0, start_ps=-900.0)])
def test_decision_loop_matches_the_array_form(settings):
    params = known_params(noise_mv=np.full((16, 8), 3.0), slicer_noise_mv=2.0, jitter_ps=20.0,
                          crosstalk_main_mv=np.stack([triangle(900, 7.0), triangle(1300, -4.0)]), coupling_hz=5e6)
    fast, array = (kind(params, seed=5, light="dc", skew_ps=(130.0, -170.0), pipeline=0, **settings)
                   for kind in (Link, ArrayLink))
    rng = np.random.default_rng(3)
    code = 0
    for cycle in range(2500):
        if cycle == 300:
            fast.light = array.light = "data"
        code = (code + int(rng.integers(-1, 2))) % 64
        off = dict(zip(OFF, rng.integers(-3, 4, size=4).tolist()))
        tap = 12 if cycle < 1800 else 3
        assert fast.cycle(code, (code + 16) % 64, tap, 2, off) == array.cycle(code, (code + 16) % 64, tap, 2, off)
        assert (fast.slips, fast.bits) == (array.slips, array.bits)
    assert fast.slips > 0


@pytest.mark.parametrize("pipeline", [0, 2])
def test_every_nth_delivered_data_bit_is_flipped(pipeline):
    # 60 cycles deliver 480 data bits, so a flip every 13 bits lands on bits 12, 25, ... 467 counted from 0
    plain, flipped = (Link(known_params(), neighbours=False, seed=5, pipeline=pipeline, flip_every=every)
                      for every in (None, 13))
    data, edges = run(plain, 60)
    flipped_data, flipped_edges = run(flipped, 60)
    assert np.flatnonzero(data != flipped_data).tolist() == list(range(12, 480, 13))
    assert np.array_equal(edges, flipped_edges)
    assert flipped.flips == 36


def test_no_flips_without_a_period():
    reference = run(Link(known_params(), neighbours=False, seed=5), 60)
    for every in (None, 0):
        link = Link(known_params(), neighbours=False, seed=5, flip_every=every)
        data, edges = run(link, 60)
        assert np.array_equal(data, reference[0]) and np.array_equal(edges, reference[1])
        assert link.flips == 0
    for every in (-4, 2.5, "13"):
        with pytest.raises(ValueError):
            Link(known_params(), neighbours=False, flip_every=every)
