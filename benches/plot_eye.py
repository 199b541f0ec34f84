#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lanemeas  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="eye at the slicer input from a lane run folder")
    parser.add_argument("run", type=Path, help="folder holding the lane's lane.txt")
    parser.add_argument("output", type=Path)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    probes = (["v(clk_div4)", "v(xvic.ffe_p)", "v(xvic.ffe_n)", "v(xvic.ckd)", "v(xvic.ckdb)", "i(vsup_vic)"]
              + [f"v(d{bit})" for bit in range(8)] + [f"v(e{bit})" for bit in range(8)])
    time, wave = lanemeas.read_wrdata(args.run / "lane.txt", probes)
    diff = (wave["v(xvic.ffe_p)"] - wave["v(xvic.ffe_n)"]) * 1e3
    instants = np.sort(np.concatenate([lanemeas.crossings(time, wave[name], args.vdd / 2)
                                       for name in ["v(xvic.ckd)", "v(xvic.ckdb)"]]))
    instants = instants[instants > lane.SETTLE - lane.WORD]

    offsets = np.arange(-lane.UI, lane.UI, 2e-12)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for instant in instants[:-2]:
        axes.plot(offsets * 1e12, np.interp(instant + offsets, time, diff), color="tab:blue", alpha=0.25, lw=0.8)
    axes.axvline(0, color="k", lw=0.8, ls="--")
    axes.set_xlabel("time from the data clock edge (ps)")
    axes.set_ylabel("slicer input, differential (mV)")
    axes.set_title(args.title)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
