#!/usr/bin/env python3
"""Element values of the optical link ladder (50 ohm, shunt C, series L, shunt C, 50 ohm)."""
import argparse
import sys

import numpy as np
from scipy.optimize import least_squares

TERMINATION = 50.0


def ladder_s21(freq, c_source, inductance, c_load, termination=TERMINATION):
    """2*V(load)/V(emf) of the doubly terminated pi section."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    y_load = s * c_load + 1.0 / termination
    z_forward = s * inductance + 1.0 / y_load
    z_node = 1.0 / (s * c_source + 1.0 / z_forward)
    v_node = z_node / (termination + z_node)
    return 2.0 * v_node / (1.0 + s * inductance * y_load)


def target_s21(freq, pole, resonance, quality):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wp = 2 * np.pi * pole
    w0 = 2 * np.pi * resonance
    return 1.0 / ((1 + s / wp) * (1 + s / (quality * w0) + (s / w0) ** 2))


def fit(pole=335e6, resonance=3e9, quality=0.7):
    freq = np.logspace(7, 10.5, 400)
    target = target_s21(freq, pole, resonance, quality)

    def residual(log_values):
        error = ladder_s21(freq, *np.exp(log_values)) / target - 1.0
        return np.concatenate([error.real, error.imag])

    # the first shunt C carries the dominant pole across 25 ohm
    start = np.log([1 / (2 * np.pi * pole * TERMINATION / 2), 4e-9, 1e-12])
    result = least_squares(residual, start, xtol=1e-14, ftol=1e-14, gtol=1e-14)
    if not result.success:
        raise RuntimeError(f"ladder fit failed: {result.message}")
    values = np.exp(result.x)
    worst = np.max(np.abs(residual(result.x)))
    if worst > 1e-6:
        raise RuntimeError(f"ladder fit residual {worst:.2e} too large")
    return values, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pole", type=float, default=335e6)
    parser.add_argument("--resonance", type=float, default=3e9)
    parser.add_argument("--quality", type=float, default=0.7)
    args = parser.parse_args(argv)

    (c_source, inductance, c_load), worst = fit(args.pole, args.resonance, args.quality)
    loss = -20 * np.log10(abs(ladder_s21(1e9, c_source, inductance, c_load)))
    print(f"c_source = {c_source * 1e12:.4f} pF")
    print(f"inductance = {inductance * 1e9:.4f} nH")
    print(f"c_load = {c_load * 1e12:.4f} pF")
    print(f"loss_1ghz = {loss:.3f} dB")
    print(f"worst_relative_error = {worst:.1e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
