#!/usr/bin/env python3
import os
import sys

# every step from code -8 to +8 is printed on its own
STEP_CODES = range(-8, 8)


class BenchError(Exception):
    pass


def read_results(path):
    records = {"threshold": {}, "trial": {}, "final": {}, "hysteresis": None, "decision": None}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not lines or lines[0].strip() != "start":
        raise BenchError(f"{path}: the bench did not start its record")
    for line in lines[1:]:
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind == "threshold" and len(fields) == 7:
                label, code = fields[1], int(float(fields[2]))
                values = tuple(float(value) for value in fields[3:])
                records["threshold"].setdefault(label, {})
                if code in records["threshold"][label]:
                    raise BenchError(f"{path}: threshold of code {code} ({label}) given twice")
                records["threshold"][label][code] = values
            elif kind in ("trial", "final") and len(fields) == 4:
                value = int(float(fields[2]))
                one = int(float(fields[3]))
                if one not in (0, 1):
                    raise BenchError(f"{path}: decision {fields[3]} is not 0 or 1")
                records[kind].setdefault(fields[1], []).append((value, one))
            elif kind in ("hysteresis", "decision") and len(fields) == 3:
                records[kind] = (float(fields[1]), float(fields[2]))
            else:
                raise BenchError(f"{path}: bad line {line.strip()!r}")
        except ValueError:
            raise BenchError(f"{path}: bad line {line.strip()!r}")
    return records


def threshold(entry, code, label):
    """Middle of a bisection bracket in volts; a bracket on the edge of its window did not find the threshold."""
    low, high, window_low, window_high = entry
    if not window_low <= low < high <= window_high:
        raise BenchError(f"code {code} ({label}): bracket {low} to {high} outside its window")
    if low <= window_low or high >= window_high:
        raise BenchError(f"code {code} ({label}): threshold beyond its search window {window_low} to {window_high} V")
    return (low + high) / 2


def dac_figures(thresholds):
    """Single-code steps from -8 to +8, the reach to both ends, all in mV."""
    needed = list(range(-8, 9)) + [63, -64]
    missing = [code for code in needed if code not in thresholds]
    if missing:
        raise BenchError(f"no threshold for codes {missing}")
    level = {code: 1e3 * threshold(thresholds[code], code, "dac") for code in needed}
    figures = {}
    steps = []
    for code in STEP_CODES:
        step = level[code + 1] - level[code]
        name = f"m{-code}" if code < 0 else f"p{code}"
        figures[f"step_{name}_mv"] = step
        steps.append(step)
    figures["lsb_mv"] = (level[8] - level[-8]) / 16
    figures["step_min_mv"] = min(steps)
    figures["step_max_mv"] = max(steps)
    figures["reach_pos_mv"] = level[63] - level[0]
    figures["reach_neg_mv"] = level[-64] - level[0]
    figures["reach_mv"] = min(figures["reach_pos_mv"], -figures["reach_neg_mv"])
    return figures


def sar_code(trials, final):
    """The trim search of the logic on u = code + 64, checked against the trials that the bench ran."""
    if len(trials) != 7:
        raise BenchError(f"{len(trials)} trials where the search takes 7")
    if len(final) != 1:
        raise BenchError("the search has no single final check")
    u = 0
    for bit, (value, one) in zip(range(6, -1, -1), trials):
        if value != u + (1 << bit):
            raise BenchError(f"trial {value} where the search tries {u + (1 << bit)}")
        if one:
            u = value
    value, one = final[0]
    if value != u:
        raise BenchError(f"final check at {value} where the search ends at {u}")
    railed = (u == 127 and one == 1) or (u == 0 and one == 0)
    return u - 64, int(railed)


def trim_figures(records):
    figures = {}
    untrimmed = records["threshold"].get("untrimmed", {})
    if untrimmed:
        if list(untrimmed) != [0]:
            raise BenchError("the untrimmed threshold is not taken at code 0")
        figures["offset_untrimmed_mv"] = 1e3 * threshold(untrimmed[0], 0, "untrimmed")
    labels = sorted(set(records["trial"]) | set(records["final"]))
    if not labels:
        raise BenchError("no trim search in the record")
    residuals = []
    rails = []
    for label in labels:
        code, railed = sar_code(records["trial"].get(label, []), records["final"].get(label, []))
        entries = records["threshold"].get(label, {})
        if list(entries) != [code]:
            raise BenchError(f"{label}: residual not taken at the trained code {code}")
        residual = 1e3 * threshold(entries[code], code, label)
        figures[f"{label}_code"] = code
        figures[f"{label}_offset_mv"] = residual
        residuals.append(abs(residual))
        rails.append(railed)
    figures["offset_trimmed_mv"] = max(residuals)
    figures["trim_rail"] = max(rails)
    return figures


def timing_figures(records):
    if records["decision"] is None or records["hysteresis"] is None:
        raise BenchError("no decision time or hysteresis in the record")
    rise, fall = records["decision"]
    if not (0 < rise < 1e-9 and 0 < fall < 1e-9):
        raise BenchError(f"decision times {rise} and {fall} s are not within one clock period")
    above, below = records["hysteresis"]
    return {
        "decision_rise_ps": 1e12 * rise,
        "decision_fall_ps": 1e12 * fall,
        "decision_ps": 1e12 * max(rise, fall),
        "hysteresis_mv": 1e3 * (above - below),
    }


def main(argv):
    if len(argv) < 2 or argv[1] not in ("dac", "trim"):
        raise BenchError("usage: slicer_post.py dac|trim [folder]")
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "dac":
        records = read_results(os.path.join(folder, "slicer_corners.txt"))
        figures = dac_figures(records["threshold"].get("dac", {}))
        figures.update(timing_figures(records))
    else:
        figures = trim_figures(read_results(os.path.join(folder, "trim.txt")))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"slicer_post: {error}", file=sys.stderr)
        sys.exit(1)
