# ==============================================================================
# settling.py   Settling rule of the stage's steady-state runs
# ==============================================================================

import math

import numpy as np

from spokelay import waveform

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

GROUP       = 8       # periods of each local group, and of the measured window
LONG_GROUP  = 100     # periods of each extrapolation group
LONG_GROUPS = 3
DRIFT_DB    = 0.05
DRIFT_V     = 0.005

# A change between long groups below these floors is read as ripple of the
# lv gate pump's free-running clock, which moves the lv gate's 100-period
# average by up to 0.31 mV from group to group, and counts as its own size.
# A creep below the floor with a time constant under 500 periods still
# leaves less than the limits to come.
FLOOR_DB = 0.01
FLOOR_V  = 0.001


class SettlingError(ValueError):
    pass


def remaining(values, floor):
    """Change still to come after the last of three group values, by a
    geometric series of their two steps; infinite where it does not converge."""
    if len(values) != 3 or not all(np.isfinite(values)):
        raise SettlingError(f"three finite group values are needed, not {values!r}")
    first, last = values[1] - values[0], values[2] - values[1]
    if abs(last) <= floor:
        return abs(last)
    if first == 0 or last / first >= 1:
        return math.inf
    ratio = last / first
    if ratio <= 0:
        return abs(last)
    return abs(last) * ratio / (1 - ratio)


# ------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------

def amplitude(waves, name, start, periods, frequency):
    """Fundamental amplitude of one vector over whole periods from start, in V."""
    return abs(waveform.phasor(waves, name, start, periods, frequency))


def mean(waves, name, start, periods, frequency):
    """Average of one vector over whole periods from start."""
    return float(np.mean(waveform.resample(waves, name, start, periods, frequency)))


def groups(waves, reader, name, periods, count, frequency):
    """One figure over each of the last count groups of periods, oldest first."""
    stop = waves["time"][-1]
    held = (stop - waves["time"][0]) * frequency
    if count * periods > held + waveform.PERIOD_TOLERANCE:
        raise SettlingError(f"{count} groups of {periods} periods need {count * periods} "
                            f"periods, and the run holds {held:.1f}")
    return [reader(waves, name, stop - (count - index) * periods / frequency, periods,
                   frequency) for index in range(count)]


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

def settled(waves, frequency, output="v(out)", gates=("v(gc)", "v(gm)"), local_gate="v(gc)"):
    """Figures of the rule for one run; SettlingError past either part of it.

    The local part compares the last two groups of GROUP periods (output
    envelope and local_gate average). The long part extrapolates the change
    still to come from the last LONG_GROUPS groups of LONG_GROUP periods, for
    the envelope and every gate average."""
    try:
        last, before = groups(waves, amplitude, output, GROUP, 2, frequency)[::-1]
        gate_late, gate_early = groups(waves, mean, local_gate, GROUP, 2, frequency)[::-1]
        envelope_db = [20 * math.log10(value) if value > 0 else -math.inf
                       for value in groups(waves, amplitude, output, LONG_GROUP, LONG_GROUPS,
                                           frequency)]
        levels = {gate: groups(waves, mean, gate, LONG_GROUP, LONG_GROUPS, frequency)
                  for gate in gates}
    except waveform.WaveformError as error:
        raise SettlingError(str(error)) from None
    if not last > 0 or not before > 0 or not all(np.isfinite(envelope_db)):
        raise SettlingError(f"{output} has no fundamental to settle")

    figures = {
        "amplitude_v": last,
        "drift_db": 20 * math.log10(last / before),
        "gate_drift_v": gate_late - gate_early,
        "remaining_db": remaining(envelope_db, FLOOR_DB),
    }
    figures.update({f"remaining_v_{name_of(gate)}": remaining(values, FLOOR_V)
                    for gate, values in levels.items()})

    missed = []
    if abs(figures["drift_db"]) > DRIFT_DB:
        missed.append(f"envelope {figures['drift_db']:+.3f} dB over the last {GROUP} periods")
    if abs(figures["gate_drift_v"]) > DRIFT_V:
        missed.append(f"{local_gate} {1e3 * figures['gate_drift_v']:+.1f} mV over the last "
                      f"{GROUP} periods")
    if figures["remaining_db"] > DRIFT_DB:
        missed.append(f"envelope still to move {figures['remaining_db']:.3f} dB")
    for gate in gates:
        left = figures[f"remaining_v_{name_of(gate)}"]
        if left > DRIFT_V:
            missed.append(f"{gate} still to move {1e3 * left:.1f} mV")
    if missed:
        raise SettlingError("not settled: " + "; ".join(missed))
    return figures


def name_of(vector):
    """gc for v(gc)."""
    return vector.removeprefix("v(").removesuffix(")")
