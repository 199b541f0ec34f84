import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lanemeas  # noqa: E402

TARGET_PS = 500.0
GRID = 1e-12
SEARCH = (50e-12, 1.5e-9)
MIN_SWING = 0.02
MAX_RESIDUAL = 0.5
PER_CODE = ["delay_ac_ps", "boost_db", "boost_047_db", "chain_loss_db"]
TIMING = ["lead", "guard", "period", "window", "codes"]


MeasurementError = lanemeas.MeasurementError


def read_timing(path):
    timing = lanemeas.read_figures(path, TIMING)
    if timing["guard"] + timing["period"] > timing["window"] * (1 + 1e-9):
        raise MeasurementError(f"{path}: guard and period do not fit in a window")
    return timing


def read_waves(path):
    """Time, chain input and chain output, both differential."""
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise MeasurementError(f"unreadable {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 5 or data.shape[0] < 100:
        raise MeasurementError(f"{path} has shape {data.shape}, expected time and four nets")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} time is not increasing")
    return time, data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]


def read_figures(path, names):
    if not os.path.isfile(path):
        raise MeasurementError(f"missing {path}")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = lanemeas.FIGURE.match(line)
            if match:
                found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing[:4])}")
    return {name: found[name] for name in names}


def fit_delay(time, chain_in, chain_out, start, stop, search=SEARCH):
    """Shift, gain and unexplained share of the output that best align it with the delayed input.

    Least squares over [start, stop) with the gain and an offset free, on a 1 ps grid with a
    parabola through the best three shifts.
    """
    low, high = search
    if start - high < time[0] or stop > time[-1]:
        raise MeasurementError(f"fit window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    span = int(round(high / GRID))
    grid = start - span * GRID + np.arange(int(round((stop - start) / GRID)) + span) * GRID
    source = np.interp(grid, time, chain_in)
    target = np.interp(grid[span:], time, chain_out)
    if np.ptp(source) < MIN_SWING:
        raise MeasurementError(f"chain input swings {np.ptp(source) * 1e3:.1f} mV, no data to fit")
    target = target - target.mean()
    count = len(target)

    shifts = np.arange(int(round(low / GRID)), span + 1)
    scores = np.empty(len(shifts))
    for index, shift in enumerate(shifts):
        window = source[span - shift:span - shift + count]
        window = window - window.mean()
        scores[index] = np.dot(window, target) ** 2 / np.dot(window, window)
    best = int(np.argmax(scores))
    if best == 0 or best == len(shifts) - 1:
        raise MeasurementError(f"best shift at the search limit ({shifts[best]} ps)")

    left, middle, right = scores[best - 1:best + 2]
    curve = left - 2 * middle + right
    fraction = 0.5 * (left - right) / curve if curve < 0 else 0.0
    window = source[span - shifts[best]:span - shifts[best] + count]
    window = window - window.mean()
    gain = np.dot(window, target) / np.dot(window, window)
    residual = np.std(target - gain * window) / np.std(target)
    return (shifts[best] + fraction) * GRID, float(gain), float(residual)


def analyse(time, chain_in, chain_out, timing):
    """Large-signal delay, gain and residual of each code, one window each."""
    codes = int(timing["codes"])
    delays, gains = np.zeros(codes), np.zeros(codes)
    for code in range(codes):
        start = timing["lead"] + code * timing["window"] + timing["guard"]
        delay, gain, residual = fit_delay(time, chain_in, chain_out, start, start + timing["period"])
        if gain <= 0:
            raise MeasurementError(f"code {code}: chain output runs against its input (gain {gain:.3f})")
        if residual > MAX_RESIDUAL:
            raise MeasurementError(f"code {code}: a delayed copy explains too little of the output "
                                   f"({residual:.2f} left)")
        delays[code], gains[code] = delay * 1e12, gain
    return delays, gains


def nearest(delays_ps, target=TARGET_PS):
    # the lower code wins a tie
    return int(np.argmin(np.abs(np.asarray(delays_ps) - target)))


def summary(delays_ps, gains, figures):
    code = nearest(delays_ps)
    steps = np.diff(delays_ps)
    result = {f"delay_ps_code{index}": float(value) for index, value in enumerate(delays_ps)}
    result.update({
        "delay_step_min_ps": float(steps.min()),
        "delay_step_max_ps": float(steps.max()),
        "delay_min_ps": float(np.min(delays_ps)),
        "delay_max_ps": float(np.max(delays_ps)),
        "dly_code_500": code,
        "delay_ps": float(delays_ps[code]),
        "delay_fit_gain": float(gains[code]),
    })
    for name in PER_CODE:
        result[name] = figures[f"{name}_code{code}"]
    return result


def write_table(path, delays_ps, gains, figures):
    with open(path, "w") as handle:
        handle.write("code,delay_ps,fit_gain," + ",".join(PER_CODE) + "\n")
        for code, (delay, gain) in enumerate(zip(delays_ps, gains)):
            values = ",".join(f"{figures[f'{name}_code{code}']:.3f}" for name in PER_CODE)
            handle.write(f"{code},{delay:.1f},{gain:.4f},{values}\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ffe_delay: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        timing = read_timing(os.path.join(folder, "ffe_delay_timing.txt"))
        time, chain_in, chain_out = read_waves(os.path.join(folder, "ffe_delay_wave.txt"))
        codes = int(timing["codes"])
        names = [f"{name}_code{code}" for name in PER_CODE for code in range(codes)]
        figures = read_figures(os.path.join(folder, "run.log"), names)
        delays, gains = analyse(time, chain_in, chain_out, timing)
    except MeasurementError as error:
        print(f"ffe_delay: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, "ffe_delay.csv"), delays, gains, figures)
    for name, value in summary(delays, gains, figures).items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
