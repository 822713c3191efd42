#!/usr/bin/env python3
# ==============================================================================
# exact_cases.py   Filament impedance against exact and closed-form cases
# ==============================================================================

import os
import sys

if __name__ == "__main__":
    # One BLAS thread, because the dense solves slow down badly when they
    # share a loaded machine with many threads.
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    os.environ.setdefault("OMP_NUM_THREADS", "1")

import argparse
import json
import math
import time
from pathlib import Path

import numpy as np
from scipy import integrate

from spokelay import filament, inductor, section
from spokelay.greenhouse import Segment

FREQUENCIES = (0.0, 0.8167e9, 2.45e9, 4.9e9, 7.35e9)
LENGTHS = (500.0, 1000.0)       # um, the difference cancels the ends
GAP = 2.0                       # um, edge to edge
GRADING = 0.5
SETTINGS = ((16, 4), (32, 8), (64, 16), (64, 32))   # strips, layers
FILAMENTS = 3072                # largest network tried, about 1 GB
SETTLED = 0.005                 # filament R change between two settings
R_LIMIT = 0.02
L_LIMIT = 0.01
METAL = "TopMetal2"
THICKNESS = section.THICKNESS

# square loop, um
SIDE = 200.0
LOOP_WIDTH = 20.0
GROVER = 0.726


# ------------------------------------------------------------------------------
# Paths and sections
# ------------------------------------------------------------------------------

def straight(length, width):
    return [Segment((0.0, 0.0), (length, 0.0), METAL, width)]


def hairpin(length, width, gap=GAP):
    """Out along one bar and back along the other, joined at the far end."""
    pitch = width + gap
    return [Segment((0.0, 0.0), (length, 0.0), METAL, width),
            Segment((length, 0.0), (length, pitch), METAL, width),
            Segment((length, pitch), (0.0, pitch), METAL, width)]


def square(side, width):
    corners = [(0.0, 0.0), (side, 0.0), (side, side), (0.0, side), (0.0, 0.0)]
    return [Segment(a, b, METAL, width) for a, b in zip(corners, corners[1:])]


def single_bar(width):
    return [section.Bar(0.0, 0.0, width, THICKNESS)], [1.0]


def opposite_pair(width, gap=GAP):
    offset = (width + gap) / 2
    return ([section.Bar(-offset, 0.0, width, THICKNESS),
             section.Bar(offset, 0.0, width, THICKNESS)], [1.0, -1.0])


# ------------------------------------------------------------------------------
# Filament figures per unit length
# ------------------------------------------------------------------------------

def per_length(build, strips, layers, grading=GRADING, values=FREQUENCIES, lengths=LENGTHS):
    """R, L and L - L(0) per metre from two lengths of one path, each long
    segment in one piece.

    Returns rows of (frequency, ohm/m, H/m, H/m) and the filament count of
    the longer path."""
    runs = []
    for length in lengths:
        network = filament.discretise(build(length), [], strips, layers, length,
                                      grading=grading)
        runs.append(filament.impedance(network, values))
    span = (lengths[1] - lengths[0]) * section.UM
    short, long = runs
    rows = []
    for a, b in zip(short, long):
        inductance = (b.inductance - a.inductance) / span
        change = ((b.inductance - long[0].inductance) - (a.inductance - short[0].inductance)) / span
        rows.append((b.frequency, (b.resistance - a.resistance) / span, inductance, change))
    return rows, network.size


def converge(build, settings=SETTINGS, grading=GRADING, values=FREQUENCIES):
    """Refine strips and layers until R at the top frequency settles."""
    history, previous, change = [], None, math.nan
    for strips, layers in settings:
        if len(build(LENGTHS[1])) * strips * layers > FILAMENTS:
            break
        began = time.perf_counter()
        rows, size = per_length(build, strips, layers, grading, values)
        history.append(((strips, layers), size, rows[-1][1], time.perf_counter() - began))
        change = math.nan if previous is None else abs(rows[-1][1] / previous - 1)
        if change < SETTLED:
            break
        previous = rows[-1][1]
    return rows, history, change


# ------------------------------------------------------------------------------
# Square loop
# ------------------------------------------------------------------------------

def spread(length, distance):
    """Double integral of 1/r over two parallel lines of one length, um."""
    return 2 * (length * np.arcsinh(length / distance) - np.hypot(length, distance) + distance)


def partial_bars(length, width, thickness, apart):
    """Partial inductance in H of two parallel bars side by side, centres
    apart um across; apart 0 is the self term. The fourfold section
    integral is folded onto the difference coordinates."""
    def integrand(v, u):
        d = math.hypot(apart + u, v)
        return 0.0 if d == 0 else (width - abs(u)) * (thickness - abs(v)) * spread(length, d)

    breaks = [-width, 0.0, width]
    total = 0.0
    for low, high in zip(breaks, breaks[1:]):
        for bottom, top in ((-thickness, 0.0), (0.0, thickness)):
            total += integrate.dblquad(integrand, low, high, bottom, top,
                                       epsabs=0, epsrel=1e-11)[0]
    return filament.MU0_4PI * total / (width * thickness) ** 2 * section.UM


def square_exact(side, width, thickness):
    """Four bars of the centre-line side, self less the opposite mutual.
    Sides at right angles couple nothing."""
    return 4 * (partial_bars(side, width, thickness, 0.0)
                - partial_bars(side, width, thickness, side))


def grover(side, width, thickness, constant=GROVER, doubled=False):
    """Square of rectangular wire, in H, Grover's form with ln(a / (b + c));
    doubled takes ln(2a / (b + c)), the form first written for this case."""
    a, sum_ = side, width + thickness
    argument = (2 * a if doubled else a) / sum_
    return 2 * inductor.MU0 * a * section.UM / math.pi * \
        (math.log(argument) + 0.2235 * sum_ / a + constant)


def implied_constant(inductance, side, width, thickness):
    """Constant of Grover's bracket, with ln(2a / (b + c)), that meets inductance."""
    scale = 2 * inductor.MU0 * side * section.UM / math.pi
    return (inductance / scale - math.log(2 * side / (width + thickness))
            - 0.2235 * (width + thickness) / side)


def square_filament(side, width, strips=4, layers=2):
    network = filament.discretise(square(side, width), [], strips, layers, side)
    return filament.impedance(network, [0.0])[0]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def deviation(value, reference):
    return value / reference - 1 if reference else math.nan


def percent(value):
    return f"{value:+7.2%}" if math.isfinite(value) else f"{'-':>7}"


def line_cases(log):
    cases = []
    for name, build, section_case, loop in (
            ("bar 25 x 3", lambda length: straight(length, 25.0), single_bar(25.0), False),
            ("bar 6 x 3", lambda length: straight(length, 6.0), single_bar(6.0), False),
            ("pair 25 x 3, 2 gap", lambda length: hairpin(length, 25.0), opposite_pair(25.0),
             True)):
        began = time.perf_counter()
        refinement = section.refine(*section_case, FREQUENCIES)
        section_seconds = time.perf_counter() - began
        log(f"{name}: section settled at {refinement.change:.3%} in {section_seconds:.1f} s")
        began = time.perf_counter()
        rows, history, change = converge(build)
        filament_seconds = time.perf_counter() - began
        log(f"{name}: filament last change {change:.3%} in {filament_seconds:.1f} s")
        cases.append(dict(name=name, loop=loop, refinement=refinement, rows=rows,
                          history=history, change=change, section_seconds=section_seconds,
                          filament_seconds=filament_seconds))
    return cases


def report(cases, square_case):
    lines = []
    for case in cases:
        refinement = case["refinement"]
        solution = refinement.solution
        strips, layers = case["history"][-1][0]
        lines.append(f"== {case['name']}")
        lines.append(f"   section: cell {solution.cell[0]:g} x {solution.cell[1]:g} um, "
                     f"{solution.cells} cells, {solution.unknowns} solved, "
                     f"last R change {refinement.change:.3%}, {case['section_seconds']:.1f} s")
        for cell, cells, unknowns, resistance in refinement.history:
            lines.append(f"     grid {cell[0]:8.4f} x {cell[1]:.4f} um  {cells:6d} cells  "
                         f"{unknowns:5d} solved  R {resistance * 1e-3:.5f} ohm/mm")
        lines.append(f"   filament: {strips} strips x {layers} layers, grading {GRADING}, "
                     f"one piece per segment, lengths {LENGTHS[0]:g} and {LENGTHS[1]:g} um, "
                     f"last R change {case['change']:.3%}, {case['filament_seconds']:.1f} s")
        for (strips, layers), size, resistance, seconds in case["history"]:
            lines.append(f"     {strips:3d} x {layers:2d}  {size:5d} filaments  "
                         f"R {resistance * 1e-3:.5f} ohm/mm  {seconds:6.1f} s")
        quantity = "L" if case["loop"] else "L - L(0)"
        lines.append(f"   {'f GHz':>7}  {'R section':>10}  {'R filament':>10}  {'dev':>7}  "
                     f"{quantity + ' section':>16}  {quantity + ' filament':>17}  {'dev':>7}")
        for result, (frequency, resistance, inductance, change) in zip(solution.results,
                                                                       case["rows"]):
            reference = result.inductance if case["loop"] else result.change
            value = inductance if case["loop"] else change
            lines.append(f"   {frequency / 1e9:7.4g}  {result.resistance * 1e-3:10.5f}  "
                         f"{resistance * 1e-3:10.5f}  "
                         f"{percent(deviation(resistance, result.resistance))}  "
                         f"{reference * 1e6:16.6f}  {value * 1e6:17.6f}  "
                         f"{percent(deviation(value, reference))}")
        lines.append("   (R in ohm/mm, L in nH/mm)")

    exact, grover_given, grover_single, found, seconds = square_case
    lines.append(f"== square loop {SIDE:g} um side, {LOOP_WIDTH:g} x {THICKNESS:g} um, DC")
    lines.append(f"   four bars by quadrature      {exact * 1e12:9.3f} pH")
    lines.append(f"   filament, one piece a side   {found.inductance * 1e12:9.3f} pH  "
                 f"{deviation(found.inductance, exact):+.4%}  {seconds:.1f} s")
    lines.append(f"   Grover, ln(2a/(b+c)) + 0.726 {grover_given * 1e12:9.3f} pH  "
                 f"{deviation(grover_given, exact):+.2%}")
    lines.append(f"   Grover, ln(a/(b+c)) + 0.726  {grover_single * 1e12:9.3f} pH  "
                 f"{deviation(grover_single, exact):+.2%}")
    implied = implied_constant(exact, SIDE, LOOP_WIDTH, THICKNESS)
    lines.append(f"   constant implied by the quadrature: {implied:.4f} with ln(2a/(b+c)), "
                 f"{implied + math.log(2):.4f} with ln(a/(b+c))")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--output", help="JSON of every figure, written only if given")
    args = parser.parse_args(argv)

    def log(message):
        print(message, file=sys.stderr, flush=True)

    cases = line_cases(log)
    began = time.perf_counter()
    found = square_filament(SIDE, LOOP_WIDTH)
    seconds = time.perf_counter() - began
    square_case = (square_exact(SIDE, LOOP_WIDTH, THICKNESS),
                   grover(SIDE, LOOP_WIDTH, THICKNESS, doubled=True),
                   grover(SIDE, LOOP_WIDTH, THICKNESS), found, seconds)
    print("\n".join(report(cases, square_case)))

    if args.output:
        data = {"cases": [dict(name=case["name"], loop=case["loop"],
                               section=[vars(result) for result in
                                        case["refinement"].solution.results],
                               section_history=case["refinement"].history,
                               filament=case["rows"], filament_history=case["history"])
                          for case in cases],
                "square": dict(exact_h=square_case[0], grover_given_h=square_case[1],
                               grover_single_h=square_case[2],
                               filament_h=found.inductance)}
        Path(args.output).write_text(json.dumps(data, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
