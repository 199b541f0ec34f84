#!/usr/bin/env python3
"""Demultiplexer bench: the flip-flop's own setup and hold need from a small deck of
characterisation flops, the slicer threshold from a deck of the slicers and their first loads,
then the demultiplexer driven by the four slicers at 5 mV beyond that threshold, and the
margin of every stage beyond the flop's need.

The three decks are plain ngspice decks that run on this corner's models and cells: their own
.lib line and the includes of cells that the run's netlist holds give way to the run's
header and netlist, and every other include is taken from the project.
"""
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import demux_margin  # noqa: E402
from model.measure import MeasurementError, read_figures, run_deck  # noqa: E402

DECKS = ["demux_flops", "demux_threshold", "demux"]
FIGURES = {"demux_threshold": ["slicer_threshold_mv", "slicer_threshold_v"]}
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def on_run(text, header, netlist_text, netlist):
    """The deck with the run's models and cells in place of its own."""
    lines = text.splitlines()
    cells = {name.lower() for name in SUBCKT.findall(netlist_text)}
    body, libraries = [], 0
    for line in lines[1:]:
        if line.lower().startswith(".lib "):
            libraries += 1
            continue
        match = INCLUDE.match(line)
        if match:
            path = Path(match[1])
            if path.stem.lower() in cells:
                continue
            line = f".include {path if path.is_absolute() else ROOT / path}"
        body.append(line)
    if libraries != 1:
        raise BenchError(f"the deck has {libraries} .lib lines where one is replaced")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def with_threshold(text, threshold):
    """The demultiplexer deck with the slicer threshold, in volts, that its decisions are set against."""
    title, rest = text.split("\n", 1)
    return f"{title}\n.param slicer_threshold={threshold!r}\n{rest}"


def main():
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    netlist_text = Path(env["SIGNOFF_NETLIST"]).read_text()
    cpu, figures = {}, {}
    for name in DECKS:
        deck = on_run((ROOT / "benches" / f"{name}.sp").read_text(), env["SIGNOFF_HEADER"], netlist_text,
                      env["SIGNOFF_NETLIST"])
        if name == "demux":
            deck = with_threshold(deck, figures.pop("slicer_threshold_v"))
        log, cpu[name] = run_deck(folder, name, deck)
        figures.update(read_figures(log, FIGURES.get(name, [])))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    demux_margin.main(["demux_margin", str(folder)])
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, demux_margin.BenchError) as error:
        print(f"demux: {error}", file=sys.stderr)
        sys.exit(1)
