#!/usr/bin/env python3
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TAPS = list(range(6, 14))
BITS = 127
SETTLE = 10e-9


def deck(env, tap, dly, tstop):
    vdd = float(env["SIGNOFF_VDD"])
    bits = np.resize(lanemeas.prbs7(127), int((tstop - lane.DATA_START) / lane.UI) + 2)
    codes = lane.bus("tap", tap, 4) | lane.bus("dly", dly, 3)
    rails = " ".join("vdd" if codes[name] else "vss" for name in
                     [f"tap{bit}" for bit in range(4)] + [f"dly{bit}" for bit in range(3)])
    text = [f"eye scan {env['SIGNOFF_CORNER']} tap {tap}",
            f".include {env['SIGNOFF_HEADER']}",
            f".include {env['SIGNOFF_NETLIST']}",
            f".include {ROOT / 'circuits' / 'frontend.sp'}",
            f".include {ROOT / 'circuits' / 'ffe.sp'}",
            f".include {ROOT / 'benches' / 'parts' / 'optical.sp'}",
            f"vemf emf 0 pwl({lane.emf_pwl(bits, 0.0)})",
            "vkbias kbias 0 3.3",
            "xlink emf anode kbias optical_link",
            "rbond anode wire 0.1",
            "lbond wire pad 0.4n",
            "rdamp wire pad 200",
            f"vsup vdd 0 {vdd}",
            "vgnd vss 0 0",
            "iref 0 ibias 20u",
            "xbias ibias vbn vbnffe vcm vdd vss bias",
            "xfe pad tia_main tia_rep vdd vss frontend",
            f"xffe tia_rep tia_main outp outn {rails} vbnffe vcm vdd vss ffe",
            "* four slicer inputs and wire on each side",
            "clp outp vss 40f",
            "cln outn vss 40f",
            ".control",
            "set num_threads=1",
            f"tran 2p {tstop * 1e9:.3f}n 0 5p",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=7",
            "wrdata eye.txt v(outp) v(outn)",
            ".endc",
            ".end"]
    return "\n".join(text) + "\n"


def best_phase(time, diff, start, count):
    # eye height at every phase of the source's bit grid; the whole-UI part of the latency is searched too
    pattern = lanemeas.prbs7(127)
    index = np.arange(count)
    index = index[lane.DATA_START + lane.UI * index > start]
    grid = lane.DATA_START + lane.UI * index
    best = (-np.inf, 0.0, 0)
    for phase in np.arange(0, lane.UI, 5e-12):
        values = np.interp(grid + phase, time, diff)
        for latency in range(6):
            height = lanemeas.eye_height(values, pattern[(index - latency) % 127])
            if height > best[0]:
                best = (height, phase, latency)
    return best[1] + best[2] * lane.UI, best[0]


def main():
    if "SIGNOFF_DIR" not in os.environ:
        lane.standalone(ROOT / "build" / "eye_scan")
    env = lane.environment()
    chosen = lane.codes("tt")
    folder = Path(env["SIGNOFF_DIR"])
    tstop = lane.DATA_START + SETTLE + BITS * lane.UI
    runs = {}
    for tap in TAPS:
        path = folder / f"tap{tap}"
        path.mkdir(exist_ok=True)
        (path / "eye.sp").write_text(deck(env, tap, chosen["dly"], tstop))
    for start in range(0, len(TAPS), 4):
        batch = {tap: subprocess.Popen(["ngspice", "-b", "eye.sp"], cwd=folder / f"tap{tap}",
                                       stdout=open(folder / f"tap{tap}" / "eye.log", "w"), stderr=subprocess.STDOUT)
                 for tap in TAPS[start:start + 4]}
        runs.update({tap: process.wait() for tap, process in batch.items()})
    results = []
    for tap in TAPS:
        path = folder / f"tap{tap}"
        if runs[tap] != 0:
            raise SystemExit(f"eye_scan: ngspice failed at tap {tap}, see {path / 'eye.log'}")
        time, wave = lanemeas.read_wrdata(path / "eye.txt", ["v(outp)", "v(outn)"])
        diff = wave["v(outp)"] - wave["v(outn)"]
        phase, height = best_phase(time, diff, lane.DATA_START + SETTLE, int((tstop - lane.DATA_START) / lane.UI))
        results.append((height, tap, phase))
        print(f"eye_tap{tap}_mv = {height * 1e3:.2f}")
        print(f"phase_tap{tap}_ps = {phase * 1e12:.0f}")
    height, tap, phase = max(results)
    print(f"best_tap = {tap}")
    print(f"best_eye_mv = {height * 1e3:.2f}")
    print(f"best_phase_ps = {phase * 1e12:.0f}")


if __name__ == "__main__":
    main()
