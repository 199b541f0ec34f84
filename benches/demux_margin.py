#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from lanemeas import crossings  # noqa: E402
from model.link import DEMUX_PIPELINE_CYCLES  # noqa: E402

# bench pattern, as held by the pwl tables of the demux deck
FIRST_DECISION = 0.55e-9
UI = 0.5e-9
EDGE_LEAD = 0.25e-9
BITS = 168
EDGE_SHIFT = 50
SKIP = 8e-9
WORD = 8 * UI

FLOPS = {
    "retime_de": [("q_de", "xdut.ckdbl")],
    "retime_eo": [("q_eo", "xdut.ckdbl")],
    "retime_do": [("q_do", "xdut.ckdl")],
    "retime_ee": [("q_ee", "xdut.ckdl")],
    "realign_do": [("xdut.rdo", "xdut.ckdbl")],
    "realign_ee": [("xdut.ree", "xdut.ckdbl")],
    "stage1": [(f"xdut.s{s}", "xdut.c2") for s in ("de", "do", "ee", "eo")]
    + [(f"xdut.s{s}", "xdut.c2b") for s in ("de", "do", "ee", "eo")]
    + [(f"xdut.a{s}", "xdut.c2b") for s in ("de", "do", "ee", "eo")],
    "stage2": [(f"xdut.u{s}{j}", "xdut.c4") for s in ("de", "do", "ee", "eo") for j in (0, 1)],
    "output": [(f"xdut.u{s}{j}", "xdut.c4b") for s in ("de", "do", "ee", "eo") for j in (0, 1)]
    + [(f"xdut.b{s}{j}", "xdut.c4b") for s in ("de", "do", "ee", "eo") for j in (0, 1)],
}

OUTPUTS = [f"d{j}" for j in range(8)] + [f"e{j}" for j in range(8)]


class BenchError(Exception):
    pass


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def bench_pattern():
    period = prbs7(127)
    data = [period[n % 127] for n in range(BITS)]
    edge = [period[(n + EDGE_SHIFT) % 127] for n in range(BITS)]
    return data, edge


def read_waves(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(header) < 2 or header[0] != "time":
        raise BenchError(f"{path}: no vector names in the first line")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}")
    if table.shape[1] != len(header) or table.shape[0] < 100:
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite values or time not increasing")
    waves = {}
    for index, name in enumerate(header[1:], start=1):
        key = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
        waves[key] = table[:, index]
    return table[:, 0], waves


def read_requirement(path):
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 4:
                    raise BenchError(f"{path}: bad line {line.strip()!r}")
                name, value, passed, failed = fields[0], float(fields[1]), float(fields[2]), float(fields[3])
                if passed != 1 or failed != 0:
                    raise BenchError(f"{path}: {name} bisection did not bracket the failure")
                values[name] = value
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    for name in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        if name not in values:
            raise BenchError(f"{path}: {name} missing")
    setup = max(values["setup_rise"], values["setup_fall"])
    hold = max(values["hold_rise"], values["hold_fall"])
    return setup, hold


def flop_windows(time, data, clock, level, start=0.0):
    """Smallest data-to-clock and clock-to-data spacing over the rising clock edges after start."""
    edges = crossings(time, clock, level, +1)
    edges = edges[edges >= start]
    changes = crossings(time, data, level, 0)
    if len(edges) == 0 or len(changes) == 0:
        raise BenchError("no clock edge or no data change to time")
    setup = np.inf
    hold = np.inf
    for edge in edges:
        before = changes[changes <= edge]
        after = changes[changes > edge]
        if len(before):
            setup = min(setup, edge - before[-1])
        if len(after):
            hold = min(hold, after[0] - edge)
    if not np.isfinite(setup) or not np.isfinite(hold):
        raise BenchError("no data change on one side of the clock edges")
    return setup, hold


def change_delay(time, data, clock, level, start=0.0):
    """Longest time from a rising clock edge to the next data change, over the changes after start."""
    edges = crossings(time, clock, level, +1)
    changes = crossings(time, data, level, 0)
    changes = changes[changes >= start]
    delays = [change - edges[edges < change][-1] for change in changes if np.any(edges < change)]
    if not delays:
        raise BenchError("no data change after a clock edge")
    return max(delays)


def launch_window(time, outputs, clock, level, start=0.0):
    """Earliest and latest output change against the nearest falling clock edge, over all outputs.

    A change just before an edge counts as negative, not as a launch a whole period late."""
    edges = crossings(time, clock, level, -1)
    if len(edges) < 2:
        raise BenchError("fewer than two falling clock edges")
    half = np.median(np.diff(edges)) / 2
    delays = []
    for wave in outputs:
        changes = crossings(time, wave, level, 0)
        changes = changes[changes >= start]
        for change in changes:
            nearest = edges[np.argmin(np.abs(edges - change))]
            if abs(change - nearest) < half:
                delays.append(change - nearest)
    if not delays:
        raise BenchError("no output change near a falling clock edge")
    return min(delays), max(delays)


def stage_margins(time, waves, level, setup_need, hold_need, flops=FLOPS, start=SKIP):
    result = {}
    for stage, pins in flops.items():
        setups, holds = [], []
        for data, clock in pins:
            if data not in waves or clock not in waves:
                raise BenchError(f"{stage}: {data} or {clock} not in the waveforms")
            setup, hold = flop_windows(time, waves[data], waves[clock], level, start)
            setups.append(setup - setup_need)
            holds.append(hold - hold_need)
        result[stage] = (min(setups), min(holds))
    return result


def worst_margins(margins):
    """Smallest setup and smallest hold margin over the stages, each from its own stage."""
    if not margins:
        raise BenchError("no stage margins to judge")
    return min(setup for setup, _ in margins.values()), min(hold for _, hold in margins.values())


def decode_words(time, waves, level, start=SKIP):
    edges = crossings(time, waves["clk_div4"], level, +1)
    edges = edges[edges >= start]
    if len(edges) < 4:
        raise BenchError("fewer than four clk_div4 edges to decode")
    words = []
    for edge in edges:
        bits = {}
        for name in OUTPUTS:
            value = np.interp(edge, time, waves[name])
            bits[name] = int(value > level)
        words.append((edge, [bits[f"d{j}"] for j in range(8)], [bits[f"e{j}"] for j in range(8)]))
    return words


def best_alignment(streams, pattern):
    best = None
    for first in range(0, len(pattern) - 8 * len(streams) + 1):
        errors = sum(
            bit != pattern[first + 8 * word + j]
            for word, bits in enumerate(streams)
            for j, bit in enumerate(bits)
        )
        if best is None or errors < best[1]:
            best = (first, errors)
    if best is None:
        raise BenchError("more words decoded than the bench pattern holds")
    return best


def check_function(words, data_pattern, edge_pattern):
    data_words = [word[1] for word in words]
    edge_words = [word[2] for word in words]
    first, data_errors = best_alignment(data_words, data_pattern)
    _, edge_errors = best_alignment(edge_words, edge_pattern)
    pairing = sum(
        bit != edge_pattern[first + 8 * word + j]
        for word, bits in enumerate(edge_words)
        for j, bit in enumerate(bits)
    )
    latency = {}
    for j in range(8):
        decision = FIRST_DECISION + UI * (first + j)
        latency[f"d{j}"] = words[0][0] - decision
        latency[f"e{j}"] = words[0][0] - (decision - EDGE_LEAD)
    return data_errors + edge_errors, pairing, latency


def pipeline_cycles(latency, word=WORD):
    """Whole cycles by which a word's earliest decision is older than the cycle before its capture.

    A decision made exactly on a clock edge still takes the code registered a cycle earlier."""
    if not latency:
        raise BenchError("no decision latency to judge")
    if min(latency.values()) <= 0:
        raise BenchError("a decision latency is not positive")
    return math.floor(max(latency.values()) / word)


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    time, waves = read_waves(os.path.join(folder, "demux_waves.txt"))
    setup_need, hold_need = read_requirement(os.path.join(folder, "tspc_requirement.txt"))
    if "vdd" not in waves:
        raise BenchError("vdd not in the waveforms")
    level = float(np.median(waves["vdd"])) / 2
    for name in OUTPUTS + ["clk_div4", "ckd", "ckdb", "q_de", "q_do"]:
        if name not in waves:
            raise BenchError(f"{name} not in the waveforms")

    print(f"tspc_setup_need_ps = {setup_need * 1e12:.1f}")
    print(f"tspc_hold_need_ps = {hold_need * 1e12:.1f}")
    margins = stage_margins(time, waves, level, setup_need, hold_need)
    for stage, (setup, hold) in margins.items():
        print(f"{stage}_setup_margin_ps = {setup * 1e12:.1f}")
        print(f"{stage}_hold_margin_ps = {hold * 1e12:.1f}")
    print(f"sr_delay_de_ps = {change_delay(time, waves['q_de'], waves['ckd'], level, SKIP) * 1e12:.1f}")
    print(f"sr_delay_do_ps = {change_delay(time, waves['q_do'], waves['ckdb'], level, SKIP) * 1e12:.1f}")
    setup, hold = worst_margins(margins)
    print(f"setup_margin_ps = {setup * 1e12:.1f}")
    print(f"hold_margin_ps = {hold * 1e12:.1f}")

    # the logic captures on the rising edge, so these bound its input delay
    launch = launch_window(time, [waves[name] for name in OUTPUTS], waves["clk_div4"], level, SKIP)
    print(f"launch_min_ps = {launch[0] * 1e12:.1f}")
    print(f"launch_max_ps = {launch[1] * 1e12:.1f}")

    data_pattern, edge_pattern = bench_pattern()
    words = decode_words(time, waves, level)
    pattern_errors, pairing_errors, latency = check_function(words, data_pattern, edge_pattern)
    print(f"words_checked = {len(words)}")
    print(f"pattern_errors = {pattern_errors}")
    print(f"pairing_errors = {pairing_errors}")
    for name, value in latency.items():
        print(f"latency_{name}_ps = {value * 1e12:.0f}")

    # the link model serves words this many cycles late, and must agree with the circuit
    pipeline = pipeline_cycles(latency)
    print(f"pipeline_cycles = {pipeline}")
    if pipeline != DEMUX_PIPELINE_CYCLES:
        raise BenchError(f"the demultiplexer holds a word {pipeline} cycles, the link model {DEMUX_PIPELINE_CYCLES}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BenchError as error:
        print(f"demux_margin: {error}", file=sys.stderr)
        sys.exit(1)
