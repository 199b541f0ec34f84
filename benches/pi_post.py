import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanemeas  # noqa: E402

CODES = 64
STEP_DEG = 360.0 / CODES
EDGE_OFFSET_CODES = 16


MeasurementError = lanemeas.MeasurementError
BISECTIONS = 40


def crossings(time, value, level, direction=1):
    """Level crossings, rising for a positive direction, falling for a negative one, both for zero.

    Each crossing lies on the cubic through the two samples either side of it, which follows a
    curved edge sampled at the maximum step far better than a straight line through two samples
    does. The first and last intervals of the record keep the straight line."""
    found = lanemeas.crossings(time, value, level, direction)
    index = lanemeas.crossing_index(value, level, direction)
    inner = (index >= 1) & (index + 2 < len(time))
    start = index[inner]
    if len(start) == 0:
        return found
    times = np.stack([time[start + k] for k in (-1, 0, 1, 2)])
    values = np.stack([value[start + k] for k in (-1, 0, 1, 2)]) - level

    def cubic(at):
        total = np.zeros_like(at)
        for j in range(4):
            term = values[j].copy()
            for m in range(4):
                if m != j:
                    term *= (at - times[m]) / (times[j] - times[m])
            total += term
        return total

    # the cubic meets both samples of the interval, so it changes sign inside it
    low, high = times[1].copy(), times[2].copy()
    sign = np.sign(values[1])
    for _ in range(BISECTIONS):
        middle = 0.5 * (low + high)
        same = np.sign(cubic(middle)) == sign
        low = np.where(same, middle, low)
        high = np.where(same, high, middle)
    found = found.copy()
    found[inner] = 0.5 * (low + high)
    return found


def read_timing(path):
    return lanemeas.read_figures(path, ("t0", "tw", "vdd", "periods"))


def read_waves(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise MeasurementError(f"unreadable {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 100:
        raise MeasurementError(f"{path} has shape {data.shape}, expected time/value pairs for 3 nets")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} time is not increasing")
    return time, data[:, 1], data[:, 3], data[:, 5]


def circular_mean(values, period):
    reference = values[0]
    shifted = reference + (values - reference + period / 2) % period - period / 2
    return np.mean(shifted) % period


def linearity(raw_deg):
    """Unwrapped phase, INL and DNL of one interpolator's map, indexed by its own code."""
    phase = np.zeros(CODES)
    phase[0] = raw_deg[0]
    for code in range(1, CODES):
        expected = phase[code - 1] + STEP_DEG
        phase[code] = raw_deg[code] + 360 * np.round((expected - raw_deg[code]) / 360)

    codes = np.arange(CODES)
    offset = np.mean(phase - STEP_DEG * codes)
    residual = phase - offset - STEP_DEG * codes
    steps = np.diff(np.append(phase, phase[0] + 360))
    return phase, float(np.max(np.abs(residual))), float(np.max(np.abs(steps - STEP_DEG)))


def window_edges(edges, start, stop, minimum, what):
    found = edges[(edges >= start) & (edges < stop)]
    if len(found) < minimum:
        raise MeasurementError(f"{what}: {len(found)} rising edges where {minimum} are needed")
    return found


def duty_cycle(rises, falls, what):
    if len(rises) < 2:
        raise MeasurementError(f"{what}: no whole period")
    rise = rises[-2]
    between = falls[(falls > rise) & (falls < rises[-1])]
    if len(between) != 1:
        raise MeasurementError(f"{what}: {len(between)} falling edges in one period")
    return 100 * (between[0] - rise) / (rises[-1] - rise)


def analyse(time, source, ckd, cke, t0, tw, vdd, periods=2):
    """Phase of ckd and cke against the source's rising edge, each over its own 64 codes."""
    periods = int(periods)
    if periods < 1:
        raise MeasurementError("at least one period per code must be measured")
    source_level = 0.5 * (source.min() + source.max())
    source_edges = crossings(time, source, source_level, 1)
    if len(source_edges) < 3:
        raise MeasurementError("source clock has fewer than 3 rising edges")
    period = float(np.median(np.diff(source_edges)))
    first_edge = source_edges[0]
    level = vdd / 2

    ckd_rise = crossings(time, ckd, level, 1)
    ckd_fall = crossings(time, ckd, level, -1)
    cke_rise = crossings(time, cke, level, 1)
    cke_fall = crossings(time, cke, level, -1)

    data_raw = np.zeros(CODES)
    edge_raw = np.zeros(CODES)
    data_duty = np.zeros(CODES)
    edge_duty = np.zeros(CODES)
    spacing = np.zeros(CODES)
    for code in range(CODES):
        edge_code = (code + EDGE_OFFSET_CODES) % CODES

        # only the last rising edges before the next code change count
        change = t0 + code * tw
        stop = change + tw - 0.05 * period
        rises = window_edges(ckd_rise, change, stop, periods, f"code {code} ckd")[-periods:]
        edges = window_edges(cke_rise, change, stop, periods, f"code {code} cke")[-periods:]
        data_raw[code] = circular_mean((rises - first_edge) % period, period) / period * 360
        edge_raw[edge_code] = circular_mean((edges - first_edge) % period, period) / period * 360

        # the duty cycle is read in the period that ends at the last rising edge
        data_duty[code] = duty_cycle(ckd_rise[ckd_rise < stop][-2:], ckd_fall, f"code {code} ckd")
        edge_duty[edge_code] = duty_cycle(cke_rise[cke_rise < stop][-2:], cke_fall, f"code {code} cke")

        lag = np.array([(edge - rises[np.argmin(np.abs(rises - edge))]) % period for edge in edges])
        spacing[code] = circular_mean(lag, period) / period * 360

    data_phase, data_inl, data_dnl = linearity(data_raw)
    edge_phase, edge_inl, edge_dnl = linearity(edge_raw)
    worst_spacing = spacing[np.argmax(np.abs(spacing - 90))]
    data_duty_error = float(np.max(np.abs(data_duty - 50)))
    edge_duty_error = float(np.max(np.abs(edge_duty - 50)))
    return {
        "inl_deg": max(data_inl, edge_inl),
        "inl_data_deg": data_inl,
        "inl_edge_deg": edge_inl,
        "dnl_deg": max(data_dnl, edge_dnl),
        "dnl_data_deg": data_dnl,
        "dnl_edge_deg": edge_dnl,
        "duty_pct": max(data_duty_error, edge_duty_error),
        "duty_data_pct": data_duty_error,
        "duty_edge_pct": edge_duty_error,
        "data_edge_deg": float(worst_spacing),
        "delay_ps": float(data_phase[0] / 360 * period * 1e12),
        "edge_delay_ps": float(edge_phase[0] / 360 * period * 1e12),
        "period": period,
        "phase_deg": data_phase,
        "edge_phase_deg": edge_phase,
        "duty": data_duty,
        "edge_duty": edge_duty,
        "spacing_deg": spacing,
    }


def write_table(path, result):
    period_ps = result["period"] * 1e12
    with open(path, "w") as handle:
        handle.write("code,phase_deg,ckd_rise_ps,duty_pct,data_edge_deg,edge_phase_deg,cke_rise_ps,edge_duty_pct\n")
        for code in range(CODES):
            phase = result["phase_deg"][code]
            edge = result["edge_phase_deg"][code]
            handle.write(
                f"{code},{phase:.2f},{phase / 360 * period_ps:.1f},"
                f"{result['duty'][code]:.2f},{result['spacing_deg'][code]:.2f},"
                f"{edge:.2f},{edge / 360 * period_ps:.1f},{result['edge_duty'][code]:.2f}\n"
            )


FIGURES = ["inl_deg", "inl_data_deg", "inl_edge_deg", "dnl_deg", "dnl_data_deg", "dnl_edge_deg",
           "duty_pct", "duty_data_pct", "duty_edge_pct", "data_edge_deg", "delay_ps", "edge_delay_ps"]


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pi_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        timing = read_timing(os.path.join(folder, "pi_timing.txt"))
        time, source, ckd, cke = read_waves(os.path.join(folder, "pi_wave.txt"))
        result = analyse(time, source, ckd, cke, timing["t0"], timing["tw"], timing["vdd"],
                         timing["periods"])
    except MeasurementError as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, "pi_phase.csv"), result)
    for name in FIGURES:
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
