import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from lanemeas import crossings  # noqa: E402

CODES = 64
STEP_DEG = 360.0 / CODES
EDGE_OFFSET_CODES = 16


class MeasurementError(Exception):
    pass


def read_timing(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}")
    timing = {}
    with open(path) as handle:
        for line in handle:
            if "=" not in line:
                continue
            name, value = line.split("=", 1)
            try:
                timing[name.strip()] = float(value)
            except ValueError as error:
                raise MeasurementError(f"bad value in {path}: {line.strip()}") from error
    for name in ("t0", "tw", "vdd"):
        if name not in timing:
            raise MeasurementError(f"{path} lacks {name}")
    return timing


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


def analyse(time, source, ckd, cke, t0, tw, vdd):
    """Phase of ckd and cke against the source's rising edge for every code."""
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

    raw_deg = np.zeros(CODES)
    duty = np.zeros(CODES)
    spacing = np.zeros(CODES)
    for code in range(CODES):
        # only the last two periods before the next code change count
        stop = t0 + (code + 1) * tw - 0.05 * period
        start = stop - 2.2 * period
        rises = ckd_rise[(ckd_rise >= start) & (ckd_rise < stop)]
        if len(rises) < 2:
            raise MeasurementError(f"code {code}: fewer than 2 ckd rising edges")
        raw_deg[code] = circular_mean((rises - first_edge) % period, period) / period * 360

        rise = rises[-2]
        falls = ckd_fall[(ckd_fall > rise) & (ckd_fall < rises[-1])]
        if len(falls) != 1:
            raise MeasurementError(f"code {code}: {len(falls)} ckd falling edges in one period")
        duty[code] = 100 * (falls[0] - rise) / (rises[-1] - rise)

        edges = cke_rise[(cke_rise >= start) & (cke_rise < stop)]
        if len(edges) < 1:
            raise MeasurementError(f"code {code}: no cke rising edge")
        lag = np.array([(edge - rises[np.argmin(np.abs(rises - edge))]) % period for edge in edges])
        spacing[code] = circular_mean(lag, period) / period * 360

    phase = np.zeros(CODES)
    phase[0] = raw_deg[0]
    for code in range(1, CODES):
        expected = phase[code - 1] + STEP_DEG
        phase[code] = raw_deg[code] + 360 * np.round((expected - raw_deg[code]) / 360)

    codes = np.arange(CODES)
    offset = np.mean(phase - STEP_DEG * codes)
    residual = phase - offset - STEP_DEG * codes
    steps = np.diff(np.append(phase, phase[0] + 360))

    worst_spacing = spacing[np.argmax(np.abs(spacing - 90))]
    return {
        "inl_deg": float(np.max(np.abs(residual))),
        "dnl_deg": float(np.max(np.abs(steps - STEP_DEG))),
        "duty_pct": float(np.max(np.abs(duty - 50))),
        "data_edge_deg": float(worst_spacing),
        "delay_ps": float(phase[0] / 360 * period * 1e12),
        "period": period,
        "phase_deg": phase,
        "duty": duty,
        "spacing_deg": spacing,
    }


def write_table(path, result):
    period_ps = result["period"] * 1e12
    with open(path, "w") as handle:
        handle.write("code,phase_deg,ckd_rise_ps,duty_pct,data_edge_deg\n")
        for code in range(CODES):
            phase = result["phase_deg"][code]
            handle.write(
                f"{code},{phase:.2f},{phase / 360 * period_ps:.1f},"
                f"{result['duty'][code]:.2f},{result['spacing_deg'][code]:.2f}\n"
            )


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("pi_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        timing = read_timing(os.path.join(folder, "pi_timing.txt"))
        time, source, ckd, cke = read_waves(os.path.join(folder, "pi_wave.txt"))
        result = analyse(time, source, ckd, cke, timing["t0"], timing["tw"], timing["vdd"])
    except MeasurementError as error:
        print(f"pi_post: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, "pi_phase.csv"), result)
    for name in ("inl_deg", "dnl_deg", "duty_pct", "data_edge_deg", "delay_ps"):
        print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
