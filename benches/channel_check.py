#!/usr/bin/env python3
"""Photocurrent response of the optical link: loss, poles and pulse against the AC prediction."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OPTICAL = ROOT / "benches" / "parts" / "optical.sp"

UNIT_INTERVAL = 500e-12
EDGE = 30e-12
EMF_LOW = 0.1
EMF_HIGH = 0.5

# the anode is held at 0 V by vmeas, so i(vmeas) is the photocurrent
LINK = """.include {optical}
vbias kbias 0 3.3
xlink emf anode kbias optical_link
vmeas anode 0 0
"""

AC_DECK = """optical link ac
{link}vemf emf 0 dc {low} ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {points} {start} {stop}
wrdata {output} i(vmeas)
.endc
.end
"""

PULSE_DECK = """optical link single bit
{link}vemf emf 0 pulse({low} {high} {delay} {edge} {edge} {width} 1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
wrdata {output} v(emf) i(vmeas)
.endc
.end
"""


def run_ngspice(deck, folder, name, outputs):
    """Run one deck in folder and return the paths of the files it must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / output for output in outputs]
    for path in paths:
        path.unlink(missing_ok=True)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True
    )
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {result.returncode})")
    for line in log.splitlines():
        if line.lower().startswith("error"):
            raise RuntimeError(f"ngspice reported '{line.strip()}' on {deck_path}")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"ngspice wrote no {', '.join(missing)}")
    return paths


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under the same name and is returned complex.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows")
    names = lines[0]
    if names[0] not in ("time", "frequency"):
        raise ValueError(f"{path}: the first line names no time or frequency scale")
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: garbled row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite value")

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return columns


def run_ac(folder, start=1e5, stop=1e11, points=50):
    deck = AC_DECK.format(
        link=LINK.format(optical=OPTICAL), low=EMF_LOW, points=points,
        start=start, stop=stop, output="ac.txt",
    )
    (path,) = run_ngspice(deck, folder, "ac", ["ac.txt"])
    data = read_wrdata(path)
    freq = data["frequency"].real
    response = data["i(vmeas)"]
    if not np.iscomplexobj(response):
        raise ValueError(f"{path}: i(vmeas) is not complex")
    return freq, response


def run_pulse(folder, delay=1e-9, stop=20e-9, step=1e-12):
    deck = PULSE_DECK.format(
        link=LINK.format(optical=OPTICAL), low=EMF_LOW, high=EMF_HIGH, delay=delay,
        edge=EDGE, width=UNIT_INTERVAL - EDGE, step=step, stop=stop, output="pulse.txt",
    )
    (path,) = run_ngspice(deck, folder, "pulse", ["pulse.txt"])
    data = read_wrdata(path)
    return data["time"], data["v(emf)"], data["i(vmeas)"]


def loss_db(freq, response, at):
    """Loss at frequency at, relative to the lowest swept frequency (taken as DC)."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    magnitude = np.interp(np.log(at), np.log(freq), np.log(np.abs(response)))
    return -20 * np.log10(np.exp(magnitude) / abs(response[0]))


def fit_poles(freq, response, order=3, low=1e7, high=1e10):
    """Poles (Hz, complex) of an all-pole fit 1/H = 1 + a1 s + ... over low to high."""
    freq = np.asarray(freq, dtype=float)
    band = (freq >= low) & (freq <= high)
    if band.sum() < 2 * order:
        raise ValueError("too few points for the pole fit")
    scale = 2 * np.pi * 1e9
    s = 2j * np.pi * freq[band] / scale
    inverse = abs(response[0]) / np.asarray(response)[band]
    matrix = np.column_stack([s**k for k in range(1, order + 1)])
    rows = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([inverse.real - 1, inverse.imag])
    coefficients, *_ = np.linalg.lstsq(rows, target, rcond=None)
    fitted = 1 + matrix @ coefficients
    error = np.max(np.abs(fitted / inverse - 1))
    if error > 1e-3:
        raise ValueError(f"all-pole fit misses by {error:.1e}")
    roots = np.roots(np.concatenate([coefficients[::-1], [1.0]]))
    return np.sort_complex(roots * scale / (2 * np.pi))


def dominant_pole(poles):
    real = [p for p in poles if abs(p.imag) < 1e-6 * abs(p)]
    if not real:
        raise ValueError("no real pole")
    return -max(real, key=lambda p: p.real).real


def predict_response(freq, response, time, signal, step=1e-12):
    """Output predicted from the AC response for an input that starts and ends at signal[0].

    The response is interpolated in log magnitude and unwrapped phase against log frequency,
    held linear in phase below the sweep and taken as zero above it.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response)
    grid = np.arange(0, time[-1], step)
    baseline = signal[0]
    excursion = np.interp(grid, time, signal) - baseline
    if abs(excursion[-1]) > 1e-6 * np.max(np.abs(excursion)):
        raise ValueError("the input does not return to its starting level")

    bins = np.fft.rfftfreq(len(grid), step)
    phase = np.unwrap(np.angle(response))
    gain = np.zeros(len(bins), dtype=complex)
    inside = (bins >= freq[0]) & (bins <= freq[-1])
    log_bins = np.log(bins[inside])
    gain[inside] = np.exp(
        np.interp(log_bins, np.log(freq), np.log(np.abs(response)))
        + 1j * np.interp(log_bins, np.log(freq), phase)
    )
    dc_gain = abs(response[0]) * np.sign(response[0].real)
    lag = np.angle(response[0] / dc_gain)
    below = bins < freq[0]
    gain[below] = dc_gain * np.exp(1j * lag * bins[below] / freq[0])

    output = np.fft.irfft(np.fft.rfft(excursion) * gain, len(grid))
    return grid, dc_gain * baseline + output


def pulse_error(time, simulated, grid, predicted):
    """Largest difference, relative to the predicted pulse height above its baseline."""
    on_grid = np.interp(grid, time, simulated)
    height = np.max(np.abs(predicted - predicted[0]))
    if height == 0:
        raise ValueError("the predicted pulse is flat")
    return np.max(np.abs(on_grid - predicted)) / height


def plot_loss(freq, response, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = (freq >= 1e7) & (freq <= 1e10)
    loss = np.array([loss_db(freq, response, f) for f in freq[band]])
    at_1ghz = loss_db(freq, response, 1e9)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(freq[band], -loss, color="tab:blue")
    axes.axvline(1e9, color="tab:red", linestyle="--", linewidth=0.8)
    axes.plot([1e9], [-at_1ghz], "o", color="tab:red")
    axes.annotate(f"1 GHz: {-at_1ghz:.2f} dB", (1e9, -at_1ghz), xytext=(12, 6),
                  textcoords="offset points")
    axes.set_xlim(1e7, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("photocurrent relative to DC (dB)")
    axes.set_title("optical link response")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="/tmp/run_channel")
    parser.add_argument("--plot", help="write the loss plot to this PNG")
    args = parser.parse_args(argv)

    freq, response = run_ac(args.folder)
    poles = fit_poles(freq, response)
    resonant = [p for p in poles if p.imag > 0]
    if len(resonant) != 1:
        raise ValueError("no resonant pole pair")
    section = abs(resonant[0])
    time, emf, current = run_pulse(args.folder)
    grid, predicted = predict_response(freq, response, time, emf)

    print(f"dc_gain_ma_per_v = {abs(response[0]) * 1e3:.4f}")
    print(f"loss_1ghz_db = {loss_db(freq, response, 1e9):.3f}")
    print(f"pole_mhz = {dominant_pole(poles) / 1e6:.1f}")
    print(f"section_ghz = {section / 1e9:.3f}")
    print(f"section_q = {section / (-2 * resonant[0].real):.3f}")
    print(f"pulse_error = {pulse_error(time, current, grid, predicted):.4f}")
    if args.plot:
        plot_loss(freq, response, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
