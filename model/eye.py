import numpy as np

from .link import CLOCK, CLOCK_ORIGIN, DATA_START, UI, Pulses, Sampler, lanemeas

WIDTH_STEP = 5e-12
SKEW_STEP_PS = 50


class EyeError(ValueError):
    pass


def sampling_instants(params, data_code, bits, span):
    # both data slicers over two pattern periods, once every window holds sent bits only
    do = CLOCK_ORIGIN + params.clock_ps["do"][data_code] * 1e-12
    de = CLOCK_ORIGIN + params.clock_ps["de"][data_code] * 1e-12
    first = int(np.ceil((DATA_START + (span + 2) * UI) / CLOCK))
    periods = (first + np.arange((bits + 1) // 2)) * CLOCK
    return np.sort(np.concatenate([periods + do, periods + de]))[:bits]


def opening(levels, ones):
    if ones.all() or not ones.any():
        raise EyeError("the eye needs both ones and zeros")
    return float(levels[ones].min() - levels[~ones].max())


class Eye:
    """Noise-free levels at the data slicers' instants over the lane's patterns, neighbours on."""

    def __init__(self, params, tap, dly, data_code, skew_ps=(0.0, 0.0), bits=256, pulses=None):
        pulses = pulses or Pulses(params)
        self.sampler = Sampler(pulses, (skew_ps[0] * 1e-12, skew_ps[1] * 1e-12))
        self.sampler.modulate(0, True)
        self.tap, self.dly = tap, dly
        self.instants = sampling_instants(params, data_code, bits, pulses.span)
        levels, taken = self.levels(0.0)
        self.ones = lanemeas.prbs7(127)[taken % 127] == 1
        self.height = opening(levels, self.ones)

    def levels(self, offset):
        return self.sampler.general(self.sampler.bins(self.instants + offset, DATA_START), self.tap, self.dly)

    def width(self):
        """Opening at zero threshold in UI, and the offset of the highest point from the instants in s."""
        offsets = np.arange(-UI / 2, UI / 2 + WIDTH_STEP / 2, WIDTH_STEP)
        heights = np.array([opening(self.levels(offset)[0], self.ones) for offset in offsets])
        centre = int(np.argmin(np.abs(offsets)))
        width = 0.0
        if heights[centre] > 0:
            low = high = centre
            while low > 0 and heights[low - 1] > 0:
                low -= 1
            while high < len(offsets) - 1 and heights[high + 1] > 0:
                high += 1
            width = (offsets[high] - offsets[low] + WIDTH_STEP) / UI
        return float(width), float(offsets[int(np.argmax(heights))])


def eye(params, tap, dly, data_code, skew_ps=(0.0, 0.0), bits=256):
    """Height in mV, width in UI and the highest point's offset from the sampling instant in ps."""
    found = Eye(params, tap, dly, data_code, skew_ps, bits)
    width, centre = found.width()
    return {"height_mv": found.height * 1e3, "width_ui": width, "centre_offset_ps": centre * 1e12}


def eye_height_mv(params, tap, dly, data_code, skew_ps=(0.0, 0.0), bits=256, pulses=None):
    return Eye(params, tap, dly, data_code, skew_ps, bits, pulses).height * 1e3


def worst_skew(params, tap, dly, data_code, bits=256):
    """Neighbour skews in ps, over one UI in 50 ps steps each, that close the eye most."""
    pulses = Pulses(params)
    half = int(round(UI / 2 * 1e12))
    grid = range(-half, half, SKEW_STEP_PS)
    heights = {(float(first), float(second)): eye_height_mv(params, tap, dly, data_code, (first, second), bits, pulses)
               for first in grid for second in grid}
    return min(heights, key=heights.get)
