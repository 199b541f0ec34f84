import collections
import json
import math
import re
import sys
from array import array
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.interpolate import CubicSpline
from scipy.signal import lfilter

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402
import lanemeas  # noqa: E402

UI = lane.UI
CLOCK = lane.CLOCK
DATA_START = lane.DATA_START
SLICERS = ("de", "do", "ee", "eo")
TAPS = 16
DELAYS = 8
CODES = 64
NEIGHBOUR_ROLLS = (43, 86)
PHASE_BINS = 500
LIGHTS = ("data", "dc", "dark")
NOISE_CYCLES = 1024

# cycles by which the demultiplexer holds a word beyond the half cycle before the logic's sample
# register: its earliest decision, e[0], is taken 8.3 to 8.7 ns before the rising edge that captures
# it (demux bench, every corner), so it falls in the cycle two before the one the logic would assume
DEMUX_PIPELINE_CYCLES = 2


def _clock_origin():
    # clock tables count from the cki_p source's mid-level crossing, half-way up its first edge
    pulse = re.search(r"pulse\(\S+ \S+ (\S+)p (\S+)p", lane.clock_source("cki_p", "cki_p", 0, False))
    return (float(pulse.group(1)) + float(pulse.group(2)) / 2) * 1e-12


CLOCK_ORIGIN = _clock_origin()

# decision order inside one ckd period: do, de, then the edge samples taken 250 ps before each
KINDS = ("do", "de", "ee", "eo")


class ParamsError(ValueError):
    pass


def _array(value, shape, name):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError) as error:
        raise ParamsError(f"{name}: not numbers") from error
    if array.shape != shape and not (shape and shape[-1] is None and array.shape[:-1] == shape[:-1]):
        raise ParamsError(f"{name}: shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{name}: values that are not finite")
    return array


def _per_slicer(value, length, name):
    if not isinstance(value, dict) or set(value) != set(SLICERS):
        raise ParamsError(f"{name}: needs exactly the slicers {', '.join(SLICERS)}")
    shape = (length,) if length else ()
    return {slicer: _array(value[slicer], shape, f"{name}.{slicer}") for slicer in SLICERS}


@dataclass
class LinkParams:
    """Block terms of the link at one corner.

    Pulses are the differential response at the slicer input to one bit of light 200 uA above the
    mean photocurrent (half of 100/500 uA), sampled every dt_ps from the instant the bit's light
    edge starts at the source. The bits of the model are therefore +1 and -1 around the mean.
    """

    corner: str
    temperature_c: float
    vdd: float
    generated_by: str
    dt_ps: float
    main_mv: np.ndarray
    post_mv: np.ndarray
    alpha_g: np.ndarray
    crosstalk_main_mv: np.ndarray
    crosstalk_post_mv: np.ndarray
    offset_mv: dict
    threshold_mv: dict
    dac_weight_mv: dict
    noise_mv: np.ndarray
    clock_ps: dict
    slicer_noise_mv: float = 1.0
    jitter_ps: float = 1.5
    coupling_hz: float = 0.0
    figures: dict = field(default_factory=dict)

    def __post_init__(self):
        self.main_mv = _array(self.main_mv, (None,), "main_mv")
        points = self.main_mv.size
        if points < 8:
            raise ParamsError("main_mv: fewer than 8 points")
        self.post_mv = _array(self.post_mv, (DELAYS, points), "post_mv")
        self.alpha_g = _array(self.alpha_g, (TAPS,), "alpha_g")
        self.crosstalk_main_mv = _array(self.crosstalk_main_mv, (2, points), "crosstalk_main_mv")
        self.crosstalk_post_mv = _array(self.crosstalk_post_mv, (2, DELAYS, points), "crosstalk_post_mv")
        self.offset_mv = _per_slicer(self.offset_mv, 2, "offset_mv")
        self.threshold_mv = _per_slicer(self.threshold_mv, 0, "threshold_mv")
        self.dac_weight_mv = _per_slicer(self.dac_weight_mv, 7, "dac_weight_mv")
        self.noise_mv = _array(self.noise_mv, (TAPS, DELAYS), "noise_mv")
        self.clock_ps = _per_slicer(self.clock_ps, CODES, "clock_ps")
        for name in ("temperature_c", "vdd", "dt_ps", "slicer_noise_mv", "jitter_ps", "coupling_hz"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name}: not a number")
            setattr(self, name, float(value))
        if self.dt_ps <= 0 or self.vdd <= 0:
            raise ParamsError("dt_ps and vdd must be positive")
        if self.slicer_noise_mv < 0 or self.jitter_ps < 0 or self.coupling_hz < 0 or np.any(self.noise_mv < 0):
            raise ParamsError("noise and jitter must not be negative")
        for slicer in SLICERS:
            table = self.clock_ps[slicer]
            if np.any(table < 0) or np.any(table >= round(CLOCK * 1e12, 6)):
                raise ParamsError(f"clock_ps.{slicer}: times must lie in one clock period")
        weights = self.dac_weight_mv
        if any(weights[slicer][5] <= 0 or weights[slicer][6] >= 0 for slicer in SLICERS):
            raise ParamsError("dac_weight_mv: a positive code must raise the threshold")

    def to_json(self):
        def rounded(array):
            return np.round(np.asarray(array, dtype=float), 5).tolist()

        return {
            "corner": self.corner,
            "temperature_c": self.temperature_c,
            "vdd": self.vdd,
            "generated_by": self.generated_by,
            "slicer_noise_mv": self.slicer_noise_mv,
            "jitter_ps": self.jitter_ps,
            "coupling_hz": self.coupling_hz,
            "figures": self.figures,
            "dt_ps": self.dt_ps,
            "alpha_g": rounded(self.alpha_g),
            "offset_mv": {slicer: rounded(self.offset_mv[slicer]) for slicer in SLICERS},
            "threshold_mv": {slicer: float(np.round(self.threshold_mv[slicer], 5)) for slicer in SLICERS},
            "dac_weight_mv": {slicer: rounded(self.dac_weight_mv[slicer]) for slicer in SLICERS},
            "noise_mv": rounded(self.noise_mv),
            "clock_ps": {slicer: rounded(self.clock_ps[slicer]) for slicer in SLICERS},
            "main_mv": rounded(self.main_mv),
            "post_mv": rounded(self.post_mv),
            "crosstalk_main_mv": rounded(self.crosstalk_main_mv),
            "crosstalk_post_mv": rounded(self.crosstalk_post_mv),
        }

    def save(self, path):
        # one key a line, so a diff shows which term moved
        data = self.to_json()
        lines = [f"{json.dumps(key)}: {json.dumps(value, separators=(',', ':'))}" for key, value in data.items()]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def from_json(cls, data):
        if not isinstance(data, dict):
            raise ParamsError("parameters must be a JSON object")
        names = set(cls.__dataclass_fields__)
        missing = sorted(names - set(data))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ParamsError(f"missing {missing}, unknown {unknown}")
        return cls(**data)

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, ValueError) as error:
            raise ParamsError(f"{path}: {error}") from error
        try:
            return cls.from_json(data)
        except ParamsError as error:
            raise ParamsError(f"{path}: {error}") from error

    def offset_at(self, slicer, tap, extra=None):
        # the path offset follows the post-tap current, so it is interpolated in alpha*G
        low, high = self.offset_mv[slicer]
        if extra is not None:
            low, high = low + extra[0], high + extra[1]
        weight = self.alpha_g[tap] / self.alpha_g[TAPS - 1]
        return low - weight * (low - high)

    def threshold_at(self, slicer, code):
        if not -64 <= code <= 63:
            raise ValueError(f"offset code {code} outside -64..63")
        bits = [(code & 0x7F) >> bit & 1 for bit in range(7)]
        return float(self.threshold_mv[slicer] + np.dot(bits, self.dac_weight_mv[slicer]))

    def noise_rms_mv(self, tap, dly):
        return math.hypot(self.noise_mv[tap, dly], self.slicer_noise_mv)


def _wrapped(delta, period=CLOCK):
    return (np.asarray(delta) + period / 2) % period - period / 2


class Pulses:
    """Composed pulse tables p = main - alpha*G[tap] * post[dly], one row a phase bin of the bit period."""

    def __init__(self, params, ui=UI):
        self.params = params
        self.ui = ui
        dt = params.dt_ps * 1e-12
        grid = np.arange(params.main_mv.size) * dt
        self.span = int(math.ceil(grid[-1] / ui)) + 1
        # age of bit k - (span - 1 - j) at an instant a fraction bin/PHASE_BINS past the launch of bit k
        age = (np.arange(PHASE_BINS)[:, None] / PHASE_BINS + (self.span - 1 - np.arange(self.span))[None, :]) * ui
        outside = age > grid[-1]

        # The pulses are stored without the AC coupling's droop. It is put back as one high-pass pole:
        # inside the stored window by filtering, beyond it as the exponential tail of what the filter
        # has integrated, so that a long run of bits gives the baseline wander of the transistors.
        self.tau = 1 / (2 * math.pi * params.coupling_hz) if params.coupling_hz > 0 else None
        self.end = grid[-1]
        self.decay = math.exp(-ui / self.tau) if self.tau else 0.0

        def droop(volts):
            if self.tau is None:
                return volts, np.zeros(volts.shape[:-1])
            integral = lfilter([dt / self.tau], [1, -math.exp(-dt / self.tau)], volts, axis=-1)
            return volts - integral, integral[..., -1]

        def table(millivolts):
            volts, tail = droop(np.asarray(millivolts) * 1e-3)
            values = CubicSpline(grid, volts, axis=-1)(np.minimum(age, grid[-1]))
            beyond = -tail[..., None, None] * np.exp(-(age - grid[-1]) / self.tau) if self.tau else 0.0
            values[..., outside] = (beyond * np.ones_like(values))[..., outside]
            return values, tail

        self.main, self.main_tail = table(np.concatenate([params.main_mv[None], params.crosstalk_main_mv]))
        self.post, self.post_tail = table(np.concatenate([params.post_mv[None], params.crosstalk_post_mv]))
        self.cache = {}

    def tail(self, tap, dly):
        """Droop that the victim's filter holds at the end of the window, for a bit of +1."""
        return float(self.main_tail[0] - self.params.alpha_g[tap] * self.post_tail[0, dly])

    def wander_weight(self, phase):
        """Decay from the end of the window to the oldest bit outside it, by phase bin."""
        if self.tau is None:
            return np.zeros_like(phase, dtype=float)
        return np.exp(-((self.span + phase / PHASE_BINS) * self.ui - self.end) / self.tau)

    def get(self, tap, dly):
        """Tables of the victim and both neighbours (3, bins, span), and the victim's cursor per bin."""
        key = (tap, dly)
        entry = self.cache.get(key)
        if entry is None:
            table = self.main - self.params.alpha_g[tap] * self.post[:, dly]
            entry = self.cache[key] = (table, np.argmax(table[0], axis=1))
        return entry


class Sampler:
    """Noise-free differential level at the slicer input from the victim and its neighbours.

    Instants are given as bins of 1/PHASE_BINS of a bit period since the victim's bit 0 left the
    source. The neighbours send on the same time base, moved by their skews.
    """

    PERIOD = 127 * PHASE_BINS

    def __init__(self, pulses, skews_s=(0.0, 0.0), neighbours=True, size=4096):
        self.pulses = pulses
        self.span = pulses.span
        self.scale = PHASE_BINS / pulses.ui
        pattern = 2 * lanemeas.prbs7(127) - 1
        rolls = (0,) + NEIGHBOUR_ROLLS if neighbours else (0,)
        self.patterns = np.stack([np.roll(pattern, -roll) for roll in rolls]).astype(float)
        self.delays = np.array([0] + [round(skew * self.scale) for skew in skews_s][:len(rolls) - 1])
        self.sources = np.arange(len(rolls))[:, None]
        self.size = size
        self.changes = [(-(2 ** 62), False)]
        self.base = None
        self.windows = None
        self.steady_bin = None
        self.victim_on = False
        self.periodic_cache = {}
        self.table_cache = {}
        self.steady_wander = None

    def modulate(self, first_bit, on):
        self.changes = [change for change in self.changes if change[0] < first_bit] + [(first_bit, on)]
        self.base = None
        # from this bin on every window of every source holds bits of one light state only
        self.steady_bin = (max(first_bit, 0) + self.span + 1) * PHASE_BINS + int(self.delays.max())
        self.victim_on = on
        # the baseline wander settles within eight coupling time constants of a change of light
        if self.pulses.tau:
            self.steady_bin += int(math.ceil(8 * self.pulses.tau / self.pulses.ui)) * PHASE_BINS

    def victim_bits(self, index):
        starts = np.array([change[0] for change in self.changes])
        states = np.array([change[1] for change in self.changes])
        on = states[np.searchsorted(starts, index, side="right") - 1]
        return self.patterns[0, index % 127] * (index >= 0) * on

    def fill(self, first):
        index = np.arange(first, first + self.size)
        values = self.patterns[:, index % 127] * (index >= 0)
        starts = np.array([change[0] for change in self.changes])
        states = np.array([change[1] for change in self.changes])
        values[0] *= states[np.searchsorted(starts, index, side="right") - 1]
        self.base = first
        # the sources end to end, so one flat index reaches every window
        self.windows = sliding_window_view(values.ravel(), self.span)

        # victim bits summed with the coupling's decay, S[m] = sum over j of b[m - j] r^j
        decay = self.pulses.decay
        if decay:
            history = int(math.ceil(12 * self.pulses.tau / self.pulses.ui))
            earlier = self.victim_bits(np.arange(first - history, first))
            before = float(np.dot(earlier, decay ** np.arange(history - 1, -1, -1)))
            self.wander = lfilter([1.0], [1.0, -decay], values[0], zi=[decay * before])[0]
        else:
            self.wander = np.zeros(self.size)

    def bins(self, times, start):
        return np.floor((np.asarray(times) - start) * self.scale + 0.5).astype(np.int64)

    def general(self, bins, tap, dly):
        """Level at each instant, and the victim bit that each instant takes (its largest pulse weight)."""
        table, cursor = self.pulses.get(tap, dly)
        bit, phase = np.divmod(bins[None, :] - self.delays[:, None], PHASE_BINS)
        first = bit - (self.span - 1)
        low, high = int(first.min()), int(first.max())
        if self.base is None or low < self.base or high > self.base + self.size - self.span:
            self.fill(low - 64)
            if high > self.base + self.size - self.span:
                raise ValueError("instants spread over more bits than the stream holds")
        rows = self.windows[first + (self.sources * self.size - self.base)]
        level = np.einsum("sij,sij->i", table[self.sources, phase], rows)
        if self.pulses.tau:
            older = self.wander[first[0] - 1 - self.base]
            level = level - self.pulses.tail(tap, dly) * self.pulses.wander_weight(phase[0]) * older
        taken = first[0] + cursor[phase[0]]
        return level, taken

    def periodic(self, tap, dly):
        """Levels over one pattern period, with and without the victim, and the bit taken, by bin."""
        key = (tap, dly)
        entry = self.periodic_cache.pop(key, None)
        if entry is None:
            table, cursor = self.pulses.get(tap, dly)
            index = (np.arange(127)[:, None] - self.span + 1 + np.arange(self.span)[None, :]) % 127
            levels = [np.roll((self.patterns[source][index] @ table[source].T).ravel(), int(self.delays[source]))
                      for source in range(len(self.patterns))]
            neighbours = sum(levels[1:], np.zeros(self.PERIOD))
            bins = np.arange(self.PERIOD)
            taken = bins // PHASE_BINS - (self.span - 1) + cursor[bins % PHASE_BINS]
            if self.pulses.tau:
                weight, older = self.wander_terms()
                levels[0] = levels[0] - self.pulses.tail(tap, dly) * weight * older
            entry = (levels[0] + neighbours, neighbours, taken)
            if len(self.periodic_cache) >= 16:
                self.periodic_cache.pop(next(iter(self.periodic_cache)))
        self.periodic_cache[key] = entry
        return entry

    def wander_terms(self):
        """Decay weight and steady wander of the repeating pattern by bin, from the bit before each window."""
        if self.steady_wander is None:
            bins = np.arange(self.PERIOD)
            decay = self.pulses.decay
            steady = np.array([np.dot(np.roll(self.patterns[0], -(bit + 1))[::-1], decay ** np.arange(127))
                               for bit in range(127)]) / (1 - decay ** 127)
            self.steady_wander = (self.pulses.wander_weight(bins % PHASE_BINS),
                                  steady[(bins // PHASE_BINS - self.span) % 127])
        return self.steady_wander

    def periodic_tables(self, tap, dly):
        """Periodic levels for the present light and the bits taken, as flat arrays to index one instant at a time."""
        key = (tap, dly, self.victim_on)
        entry = self.table_cache.get(key)
        if entry is None:
            with_victim, without_victim, taken = self.periodic(tap, dly)
            if len(self.table_cache) >= 4:
                self.table_cache.pop(next(iter(self.table_cache)))
            level = with_victim if self.victim_on else without_victim
            entry = self.table_cache[key] = (array("d", level.tobytes()), array("q", taken.astype(np.int64).tobytes()))
        return entry

    def __call__(self, bins, tap, dly):
        if bins.min() < self.steady_bin:
            return self.general(bins, tap, dly)
        with_victim, without_victim, taken = self.periodic(tap, dly)
        turns, index = np.divmod(bins, self.PERIOD)
        level = (with_victim if self.victim_on else without_victim)[index]
        return level, taken[index] + 127 * turns


def unwrapped_phase(table_s):
    """Decision time of each code, continuous from code 0, and the time that a whole turn adds.

    Each code step moves the clock the short way round, so a map with a wrong quadrant can turn by
    no period or by two, and the model then slips as the transistors would.
    """
    steps = _wrapped(np.diff(np.r_[table_s, table_s[0]]))
    return table_s[0] + np.r_[0.0, np.cumsum(steps[:-1])], float(steps.sum())


class Link:
    def __init__(self, params, seed=1, ppm=0.0, sj_uipp=0.0, sj_hz=2e6, neighbours=True, light="data",
                 start_ps=0.0, extra_offset_mv=None, skew_ps=(0.0, 0.0), pipeline=DEMUX_PIPELINE_CYCLES,
                 inverted=False, flip_every=None):
        self.params = params
        self.ui = UI * (1 - ppm * 1e-6)
        self.start = DATA_START + start_ps * 1e-12
        self.pulses = Pulses(params, self.ui)
        self.sampler = Sampler(self.pulses, (skew_ps[0] * 1e-12, skew_ps[1] * 1e-12), neighbours)
        self.scale = self.sampler.scale
        self.sj_amplitude = sj_uipp / 2 * UI * self.scale
        self.sj_omega = 2 * math.pi * sj_hz / self.scale
        self.sj_phase = 2 * math.pi * sj_hz * self.start
        self.rng = np.random.default_rng(seed)
        self.jitter = params.jitter_ps * 1e-12 * self.scale

        # decision instants of one cycle against the first do decision, by data and edge code,
        # in time order of period and kind
        clock = {slicer: params.clock_ps[slicer] * 1e-12 for slicer in SLICERS}
        phase, self.turn = unwrapped_phase(clock["do"])
        self.phase = phase.tolist()
        shifts = np.zeros((CODES, CODES, 4))
        shifts[:, :, 1] = ((clock["de"] - clock["do"]) % CLOCK)[:, None]
        shifts[:, :, 2] = -((clock["do"][:, None] - clock["ee"][None, :]) % CLOCK)
        shifts[:, :, 3] = (clock["eo"][None, :] - clock["do"][:, None]) % CLOCK
        instants = (shifts[:, :, None, :] + (np.arange(4) * CLOCK)[:, None]).reshape(CODES, CODES, 16)
        self.instants = instants * self.scale
        self.instant_rows = self.instants.tolist()

        # slicer levels by kind: path offset per tap code, threshold per offset code
        extra = extra_offset_mv or {}
        unknown = set(extra) - set(SLICERS)
        if unknown:
            raise ValueError(f"extra_offset_mv: unknown slicers {sorted(unknown)}")
        self.offset = np.array([[params.offset_at(kind, tap, extra.get(kind)) for kind in KINDS]
                                for tap in range(TAPS)]) * 1e-3
        self.threshold = np.array([[params.threshold_at(kind, code) for code in range(-64, 64)]
                                   for kind in KINDS]) * 1e-3
        self.sigma = np.array([[params.noise_rms_mv(tap, dly) for dly in range(DELAYS)]
                               for tap in range(TAPS)]) * 1e-3
        self.level_cache = {}

        # d[n] and e[n] from the decisions in time order
        self.pack = np.zeros((16, 2), dtype=np.int64)
        for period in range(4):
            self.pack[4 * period + 0, 0] = 1 << (2 * period)
            self.pack[4 * period + 1, 0] = 1 << (2 * period + 1)
            self.pack[4 * period + 2, 1] = 1 << (2 * period)
            self.pack[4 * period + 3, 1] = 1 << (2 * period + 1)
        self.data_positions = np.array([0, 1, 4, 5, 8, 9, 12, 13])
        # per decision in time order: its bit in d, its bit in e, and whether it takes a data bit
        self.slots = [(int(self.pack[index, 0]), int(self.pack[index, 1]), index in self.data_positions)
                      for index in range(16)]

        # normals are drawn in blocks, which gives the same stream as 32 draws a cycle
        self.noise = []
        self.noise_array = None
        self.noise_at = 0

        # words in the demultiplexer, and the polarity of the signal at the slicers (a swapped TIA and
        # replica inverts it, offsets and noise stay)
        self.pipeline = collections.deque([(0, 0)] * pipeline)
        self.inverted = inverted

        # every flip_every-th data bit that the link delivers is inverted after the slicers, counted
        # from its first word (0 or None for none), and the edge bits are left alone
        if flip_every is not None and (isinstance(flip_every, bool) or not isinstance(flip_every, int)
                                       or flip_every < 0):
            raise ValueError(f"flip_every must be a whole number of bits, not {flip_every!r}")
        self.flip_every = flip_every or 0
        self.delivered = 0
        self.next_flip = self.flip_every - 1
        self.flips = 0

        self.code = None
        self.clock_periods = 0
        self.last_taken = None
        self.bits = 0
        self.slips = 0
        self._light = None
        self.light = light

    @property
    def light(self):
        return self._light

    @light.setter
    def light(self, value):
        if value not in LIGHTS:
            raise ValueError(f"light must be one of {LIGHTS}")
        if value == self._light:
            return
        # the front end is AC coupled, so unmodulated light and a dark input differ only in the
        # operating point, which the model leaves out; both leave the victim at its mean.
        # Bits that leave the source from the next cycle on carry the new light.
        now = self.clock_periods * CLOCK
        self.sampler.modulate(math.ceil((now - self.start) / self.ui), value == "data")
        self._light = value

    def start_jitter(self, uipp, hz):
        """Sinusoidal jitter on the data from the next cycle on, starting at zero so that it adds no
        phase step."""
        self.sj_amplitude = uipp / 2 * UI * self.scale
        self.sj_omega = 2 * math.pi * hz / self.scale
        self.sj_phase = -self.sj_omega * (self.clock_periods * CLOCK - self.start) * self.scale

    def jitter_s(self, seconds_from_start):
        """The sinusoidal jitter's displacement of a decision taken that long after the data's start."""
        return self.sj_amplitude * math.sin(self.sj_omega * seconds_from_start * self.scale + self.sj_phase) / self.scale

    def delay_data(self, ps):
        """Move the data and its neighbours later by ps against the slicer clocks, from the next cycle."""
        self.start += ps * 1e-12

    def _advance(self, data_code):
        if self.code is None:
            self.code = data_code
            return
        step = (data_code - self.code) % CODES
        if step > CODES // 2:
            step -= CODES
        self.code += step

    def _levels(self, tap, dly, off):
        key = (tap, dly, off["do"], off["de"], off["ee"], off["eo"])
        entry = self.level_cache.get(key)
        if entry is None:
            if not (0 <= tap < TAPS and 0 <= dly < DELAYS):
                raise ValueError(f"tap {tap} or dly {dly} out of range")
            codes = np.array(key[2:])
            if codes.min() < -64 or codes.max() > 63:
                raise ValueError(f"offset codes out of range: {off}")
            net = np.tile(self.offset[tap] - self.threshold[np.arange(4), codes + 64], 4)
            sigma = self.sigma[tap, dly]
            entry = self.level_cache[key] = (net, sigma, net.tolist(), float(sigma))
        return entry

    def _normals(self):
        at = self.noise_at
        if at + 32 > len(self.noise):
            self.noise_array = self.rng.standard_normal(32 * NOISE_CYCLES)
            self.noise = self.noise_array.tolist()
            at = 0
        self.noise_at = at + 32
        return at

    def cycle(self, data_code, edge_code, tap, dly, off):
        if not (0 <= data_code < CODES and 0 <= edge_code < CODES):
            raise ValueError(f"interpolator code out of range: data {data_code}, edge {edge_code}")
        net, sigma, net_list, sigma_float = self._levels(tap, dly, off)
        self._advance(data_code)
        turns, code = divmod(self.code, CODES)

        # decision instants in bins since the victim's bit 0 left the source
        first = self.clock_periods * CLOCK + turns * self.turn + CLOCK_ORIGIN + self.phase[code]
        first = (first - self.start) * self.scale
        at = self._normals()
        noise = self.noise
        jitter = self.jitter
        start = first + 0.5
        # truncation rounds down only where every instant lies after the source's bit 0
        truncate = first > 4 * PHASE_BINS
        if self.sj_amplitude:
            instants = self.instants[code, edge_code] + start
            instants += jitter * self.noise_array[at:at + 16]
            instants -= self.sj_amplitude * np.sin(self.sj_omega * instants + self.sj_phase)
            bins = (instants.astype(np.int64) if truncate else np.floor(instants).astype(np.int64)).tolist()
        else:
            # the same sums as the array form, element by element
            row = self.instant_rows[code][edge_code]
            rounding = int if truncate else math.floor
            bins = [rounding(instant + start + jitter * value) for instant, value in zip(row, noise[at:at + 16])]

        sampler = self.sampler
        previous = self.last_taken
        d = e = 0
        if min(bins) < sampler.steady_bin:
            level, taken = sampler.general(np.array(bins, dtype=np.int64), tap, dly)
            if self.inverted:
                level = -level
            level = level + sigma * self.noise_array[at + 16:at + 32]
            level += net
            d, e = ((level > 0) @ self.pack).tolist()
            for bit in taken[self.data_positions].tolist():
                if previous is not None and bit != previous + 1:
                    self.slips += 1
                previous = bit
        else:
            levels, taken = sampler.periodic_tables(tap, dly)
            polarity = -1.0 if self.inverted else 1.0
            period = Sampler.PERIOD
            for instant, value, net_level, (data_bit, edge_bit, data) in zip(bins, noise[at + 16:at + 32], net_list,
                                                                          self.slots):
                turn, position = divmod(instant, period)
                if polarity * levels[position] + sigma_float * value + net_level > 0:
                    d |= data_bit
                    e |= edge_bit
                if data:
                    bit = taken[position] + 127 * turn
                    if previous is not None and bit != previous + 1:
                        self.slips += 1
                    previous = bit
        self.last_taken = previous
        self.bits += 8
        self.clock_periods += 4
        pipeline = self.pipeline
        pipeline.append((d, e))
        d, e = pipeline.popleft()
        if self.flip_every:
            d = self._flip(d)
        return d, e

    def _flip(self, d):
        end = self.delivered + 8
        while self.next_flip < end:
            d ^= 1 << (self.next_flip - self.delivered)
            self.next_flip += self.flip_every
            self.flips += 1
        self.delivered = end
        return d


def synthetic_params():
    """Analytic terms of a plausible link, for work that needs no corner."""
    dt = 10e-12
    time = np.arange(1200) * dt

    def pulse(delay, amplitude, tau=300e-12):
        rise = np.clip(time - delay, 0, UI)
        tail = np.clip(time - delay - UI, 0, None)
        return amplitude * (1 - np.exp(-rise / tau)) * np.exp(-tail / tau)

    main = pulse(400e-12, 90.0)
    delays = 440e-12 + 20e-12 * np.arange(DELAYS)
    post = np.array([pulse(400e-12 + delay, 90.0) for delay in delays])
    crosstalk = 0.04 * (pulse(380e-12, 90.0) - pulse(480e-12, 90.0))
    crosstalk_post = 0.04 * np.array([pulse(380e-12 + delay, 90.0) - pulse(480e-12 + delay, 90.0)
                                      for delay in delays])
    code = np.arange(CODES)
    do = (629.0 + (code - 5) * 15.625) % 1000
    de = (do + 500) % 1000
    ee = (np.roll(do, 16) - 250) % 1000
    eo = (ee + 500) % 1000
    return LinkParams(
        corner="synthetic", temperature_c=27.0, vdd=1.8, generated_by="model.link.synthetic_params()",
        dt_ps=dt * 1e12, main_mv=main, post_mv=post, alpha_g=np.linspace(0, 0.6, TAPS),
        crosstalk_main_mv=np.stack([crosstalk, -crosstalk]),
        crosstalk_post_mv=np.stack([crosstalk_post, -crosstalk_post]),
        offset_mv={slicer: [0.0, 0.0] for slicer in SLICERS},
        threshold_mv={slicer: 1.5 for slicer in SLICERS},
        dac_weight_mv={slicer: [3.0 * 2 ** bit for bit in range(6)] + [-192.0] for slicer in SLICERS},
        noise_mv=np.full((TAPS, DELAYS), 1.0),
        clock_ps={"de": de, "do": do, "ee": ee, "eo": eo})
