import os
import re

import numpy as np
from scipy.interpolate import CubicSpline


class MeasurementError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def read_figures(path, required):
    # "name = number" a line, as a deck's echo writes them; any other line fails
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}")
    figures = {}
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            match = FIGURE.match(line)
            if not match:
                raise MeasurementError(f"unreadable line in {path}: {line.strip()}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return figures


def prbs7(count, state=0x7F):
    # x^7 + x^6 + 1, Fibonacci form, first bit is the register's top bit
    if not 0 < state < 128:
        raise MeasurementError("a PRBS7 register never starts at zero")
    bits = np.empty(count, dtype=int)
    for n in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[n] = (state >> 6) & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def read_wrdata(path, names):
    # ngspice wrdata with wr_singlescale and wr_vecnames: one time column, then one column a vector
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from error
    if len(header) != len(names) + 1 or rows.shape[1] != len(names) + 1:
        raise MeasurementError(f"{path}: expected time and {len(names)} columns, got header {header}")
    if rows.shape[0] < 10 or not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: too few rows or values that are not numbers")
    time = rows[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return time, {name: rows[:, column + 1] for column, name in enumerate(names)}


def crossing_index(value, level, direction=1):
    # the sample before each crossing: rising for a positive direction, falling for a negative one,
    # both for zero
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    return index


def crossings(time, value, level, direction=1):
    index = crossing_index(value, level, direction)
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def cubic(time, wave):
    """Reader of the wave at any instants inside it, on the cubic spline through the simulator's own
    time points; a repeated time keeps its last value."""
    if len(time) != len(wave) or len(time) < 4 or np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform needs at least four points in rising time")
    last = np.append(np.diff(time) > 0, True)
    spline = CubicSpline(time[last], wave[last])

    def read(instants):
        instants = np.asarray(instants, dtype=float)
        if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
            raise MeasurementError("instants outside the waveform")
        return spline(instants)
    return read


def resample(time, wave, instants):
    return cubic(time, wave)(instants)


def logic_at(time, value, instants, vdd):
    levels = np.interp(instants, time, value)
    undecided = np.abs(levels - vdd / 2) < 0.2 * vdd
    if np.any(undecided):
        raise MeasurementError(f"{int(undecided.sum())} samples lie between logic levels")
    return (levels > vdd / 2).astype(int)


def align(received, pattern):
    # the sent pattern repeats, so the received stream is one of its rotations
    period = len(pattern)
    if len(received) < period:
        raise MeasurementError("fewer received bits than one pattern period")
    index = np.arange(len(received))
    best = None
    for shift in range(period):
        errors = int(np.sum(received != pattern[(index + shift) % period]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


def label_samples(values, pattern):
    # sent bit for each sampling instant, from the rotation that agrees best with the sample signs
    shift, _ = align((np.asarray(values) > 0).astype(int), pattern)
    index = np.arange(len(values))
    return pattern[(index + shift) % len(pattern)]


def eye_height(values, bits):
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasurementError("the eye needs both ones and zeros")
    return float(ones.min() - zeros.max())


def eye_width(time, diff, instants, bits, ui, step):
    # horizontal opening around the sampling instants at the zero-differential threshold, read on
    # the cubic through the time points
    offsets = np.arange(-ui / 2, ui / 2 + step / 2, step)
    centre = int(np.argmin(np.abs(offsets)))
    read = cubic(time, diff)
    heights = np.array([eye_height(read(instants + offset), bits) for offset in offsets])
    if heights[centre] <= 0:
        return 0.0, heights
    low = centre
    while low > 0 and heights[low - 1] > 0:
        low -= 1
    high = centre
    while high < len(offsets) - 1 and heights[high + 1] > 0:
        high += 1
    return float((offsets[high] - offsets[low] + step) / ui), heights


def edge_pairing(data, edge):
    # e[n] is sampled between d[n-1] and d[n], so it must equal them where they agree
    data = np.asarray(data)
    edge = np.asarray(edge)
    if data.shape != edge.shape:
        raise MeasurementError("data and edge streams differ in length")
    steady = np.nonzero(data[1:] == data[:-1])[0] + 1
    return int(np.sum(edge[steady] != data[steady])), len(steady)


def mean_power(time, current, vdd, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError("too few supply samples in the window")
    charge = np.trapezoid(current[inside], time[inside])
    return vdd * charge / (time[inside][-1] - time[inside][0])


def edge_lag_errors(data, edge, lag):
    # edges moved a quarter period early follow d[n-1], moved late they follow d[n]
    data = np.asarray(data)
    edge = np.asarray(edge)
    if data.shape != edge.shape or lag < 0:
        raise MeasurementError("data and edge streams differ in length, or the lag is negative")
    return int(np.sum(edge[lag:] != data[:len(data) - lag]))
