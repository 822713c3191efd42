#!/usr/bin/env python3
# ==============================================================================
# fit_crowding.py   Crowding sections fitted to the filament grid
# ==============================================================================

import argparse
import math
import sys

import numpy as np
from scipy.optimize import least_squares

from spokelay import files, inductor

L_WEIGHT = 5.0          # L errors are five times smaller than R errors
START = {"turns": 0.2, "fill": 0.0, "spacing": 0.0, "sections": ((0.3, 10.0), (0.3, 60.0))}
LOW = (-1.0, -3.0, -5.0, 0.0, 0.1, 0.0, 0.1)
HIGH = (5.0, 5.0, 5.0, 10.0, 1e4, 10.0, 1e4)


def unpack(vector):
    turns, fill, spacing, share1, pole1, share2, pole2 = vector
    return {"turns": turns, "fill": fill, "spacing": spacing,
            "sections": ((share1, pole1), (share2, pole2))}


def pack(coefficients):
    (share1, pole1), (share2, pole2) = coefficients["sections"]
    return [coefficients["turns"], coefficients["fill"], coefficients["spacing"],
            share1, pole1, share2, pole2]


def predicted(row, coefficients):
    """R and L of the model's series branch at the grid's frequencies, with
    the filament computation's own R and L at DC."""
    r_dc, l_dc = row["r_ohm"][0], row["l_h"][0]
    sections = inductor.crowding_sections(row["w"], row["s"], row["d"], row["n"], r_dc, r_dc,
                                          coefficients)
    resistance, inductance = [], []
    for frequency in row["frequency_hz"][1:]:
        omega = 2 * math.pi * frequency
        branch = r_dc + 1j * omega * l_dc
        for r_k, l_k in sections:
            branch += inductor._parallel(r_k, omega * l_k) - 1j * omega * l_k
        resistance.append(branch.real)
        inductance.append(branch.imag / omega)
    return np.array(resistance), np.array(inductance)


def errors(rows, coefficients):
    """Relative R and L error of every spiral at every frequency above DC."""
    r_error, l_error = [], []
    for row in rows:
        resistance, inductance = predicted(row, coefficients)
        r_error.append(resistance / np.array(row["r_ohm"][1:]) - 1)
        l_error.append(inductance / np.array(row["l_h"][1:]) - 1)
    return np.array(r_error), np.array(l_error)


def fit(rows):
    def residual(vector):
        try:
            r_error, l_error = errors(rows, unpack(vector))
        except inductor.InductorError:
            return np.full(2 * len(rows) * (len(rows[0]["r_ohm"]) - 1), 10.0)
        return np.concatenate([r_error.ravel(), L_WEIGHT * l_error.ravel()])

    result = least_squares(residual, pack(START), bounds=(LOW, HIGH))
    return unpack(result.x)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("grid", help="JSON of benches/spiral/peec_grid.py")
    args = parser.parse_args(argv)
    rows = files.load_json(args.grid).get("spirals")
    if not rows:
        print(f"fit_crowding: {args.grid} holds no spiral", file=sys.stderr)
        return 1
    coefficients = fit(rows)
    r_error, l_error = errors(rows, coefficients)
    frequencies = rows[0]["frequency_hz"][1:]
    print(f"spirals = {len(rows)}")
    print("coefficients = " + ", ".join(f"{value:.4f}" for value in pack(coefficients)))
    for index, frequency in enumerate(frequencies):
        print(f"f_ghz = {frequency / 1e9:.4g}: r_max_pct = {100 * abs(r_error[:, index]).max():.2f}"
              f", l_max_pct = {100 * abs(l_error[:, index]).max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
