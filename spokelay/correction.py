# ==============================================================================
# correction.py   Cross-section correction of the filament grid
# ==============================================================================

import math

import numpy as np
import scipy.linalg

from spokelay import filament
from spokelay.greenhouse import Segment

LENGTH = 1000.0                 # um, of each straight track
GRID_SETTING = (8, 3, 0.0)      # strips, layers, grading of benches/spiral/peec_grid.py
FINE_SETTING = (48, 9, 0.8)     # the finest of the refinement study


class CorrectionError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Straight section of parallel tracks
# ------------------------------------------------------------------------------

def section_network(width, space, tracks, strips, layers, grading):
    """Filaments of tracks parallel TopMetal2 tracks, one piece each."""
    parts = []
    for track in range(tracks):
        x = track * (width + space)
        segment = Segment((x, 0.0), (x, LENGTH), "TopMetal2", float(width))
        parts.append(filament.discretise([segment], [], strips, layers, LENGTH,
                                         grading=grading))
    joined = filament.Network(
        start=np.vstack([part.start for part in parts]),
        end=np.vstack([part.end for part in parts]),
        width=np.concatenate([part.width for part in parts]),
        thickness=np.concatenate([part.thickness for part in parts]),
        resistance=np.concatenate([part.resistance for part in parts]),
        branch=np.vstack([part.branch for part in parts]), vias=[], nodes=2,
        strips=strips, layers=layers)
    owner = np.repeat(np.arange(tracks), strips * layers)
    return joined, owner


def section_impedance(width, space, tracks, setting, frequencies):
    """Series R and L of the tracks, each carrying the same current in the
    same direction with an equipotential cross-section, as the turns of
    one side of a spiral do."""
    if tracks < 1 or width <= 0 or space <= 0:
        raise CorrectionError(f"section of {tracks} tracks, w {width}, s {space} is not drawable")
    strips, layers, grading = setting
    network, owner = section_network(width, space, tracks, strips, layers, grading)
    inductances = filament.inductance_matrix(network)
    incidence = np.zeros((network.size, tracks))
    incidence[np.arange(network.size), owner] = 1.0
    found = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        impedance = inductances * (1j * omega) + np.diag(network.resistance)
        flow = scipy.linalg.solve(impedance, incidence.astype(complex), assume_a="sym")
        admittance = incidence.T @ flow
        potential = np.linalg.solve(admittance, np.ones(tracks, dtype=complex))
        currents = flow @ potential
        total = potential.sum()
        if omega == 0:
            found.append((float(total.real),
                          float(np.real(currents @ inductances @ currents))))
        else:
            found.append((float(total.real), float(total.imag / omega)))
    return found


def factors(width, space, tracks, frequencies):
    """R and L of the fine cross-section over the grid's, per frequency."""
    grid = section_impedance(width, space, tracks, GRID_SETTING, frequencies)
    fine = section_impedance(width, space, tracks, FINE_SETTING, frequencies)
    return [(f_r / g_r, f_l / g_l) for (g_r, g_l), (f_r, f_l) in zip(grid, fine)]
