import math
import random

STEPS_PER_UI = 32
SPAN = 8 * STEPS_PER_UI


def prbs7_bits(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append((state >> 6) & 1)
        state = ((state << 1) | new) & 0x7F
    return bits


# stand-in for the link model: a triangular pulse peaking 1 UI after the bit starts with one
# post-cursor, and a two-tap FFE that subtracts 0.04 per tap code of the pulse delayed by
# 0.7 + 0.1 * dly UI, so that the best codes are tap 7 or 8 and dly 3 for a post-cursor of 0.3;
# times are in interpolator steps of 1/32 UI
class SyntheticLink:

    def __init__(self, seed=1, ppm=0.0, light="data", start_ps=0.0, offsets_mv=None,
                 lsb_mv=2.5, noise_mv=1.0, amplitude_mv=100.0, post=0.3):
        self.random = random.Random(seed)
        self.light = light
        self.lsb = lsb_mv
        self.noise = noise_mv
        self.offsets = offsets_mv or {}
        self.bit_steps = STEPS_PER_UI * (1.0 - ppm * 1e-6)
        self.start = start_ps / (500.0 / STEPS_PER_UI)
        self.pattern = [amplitude_mv / 2 if bit else -amplitude_mv / 2 for bit in prbs7_bits(127)]
        self.tables = {}
        self.samples = {}
        self.period = 127 * STEPS_PER_UI
        self.post = post
        self.cycle_count = 0
        self.unwrapped = 0
        self.last_code = None
        self.bits = 0
        self.slips = 0

    def _pulse(self, time):
        def triangle(centre):
            return max(0.0, 1.0 - abs(time - centre) / STEPS_PER_UI)

        return triangle(STEPS_PER_UI) + self.post * triangle(2 * STEPS_PER_UI)

    def table(self, tap, dly):
        key = (tap, dly)
        if key not in self.tables:
            alpha = 0.04 * tap
            delay = (0.7 + 0.1 * dly) * STEPS_PER_UI
            self.tables[key] = [self._pulse(time) - alpha * self._pulse(time - delay)
                                for time in range(SPAN + 1)]
        return self.tables[key]

    def offset_mv(self, slicer, tap):
        low, high = self.offsets.get(slicer, (0.0, 0.0))
        return low + (high - low) * tap / 15

    def _sample(self, time, response, cache):
        if self.light != "data":
            return 0.0
        if cache is not None and time >= SPAN:
            phase = int(time) % self.period
            value = cache[phase]
            if value is None:
                value = cache[phase] = self._sample(time, response, None)
            return value
        newest = math.floor((time - self.start) / self.bit_steps)
        total = 0.0
        for index in range(newest - 7, newest + 1):
            if index < 0:
                continue
            age = int(round(time - self.start - index * self.bit_steps))
            if 0 <= age <= SPAN:
                total += self.pattern[index % 127] * response[age]
        return total

    def cycle(self, data_code, edge_code, tap, dly, off):
        if self.last_code is not None:
            self.unwrapped += ((data_code - self.last_code + 32) % 64) - 32
        self.last_code = data_code
        response = self.table(tap, dly)
        cache = None
        if self.bit_steps == STEPS_PER_UI and self.start == int(self.start):
            cache = self.samples.setdefault((tap, dly), [None] * self.period)
        thresholds = {slicer: off[slicer] * self.lsb + self.offset_mv(slicer, tap)
                      for slicer in ("de", "do", "ee", "eo")}
        base = self.cycle_count * 8 * STEPS_PER_UI + self.unwrapped
        d = e = 0
        for bit in range(8):
            data_slicer, edge_slicer = ("do", "ee") if bit % 2 == 0 else ("de", "eo")
            time = base + bit * STEPS_PER_UI
            noise = self.random.gauss(0.0, self.noise)
            if self._sample(time, response, cache) + noise > thresholds[data_slicer]:
                d |= 1 << bit
            noise = self.random.gauss(0.0, self.noise)
            if self._sample(time - STEPS_PER_UI // 2, response, cache) + noise > thresholds[edge_slicer]:
                e |= 1 << bit
        self.cycle_count += 1
        self.bits += 8
        return d, e
