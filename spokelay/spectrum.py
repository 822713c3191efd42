# ==============================================================================
# spectrum.py   Output spectrum and its largest spur
# ==============================================================================

import numbers

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import windows


class SpectrumError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Limits and window
# ------------------------------------------------------------------------------

SPUR_LIMIT_DBC   = -45.0
SPUR_BAND        = (2.0e9, 3.0e9)   # Hz
MIN_PERIODS      = 20               # carrier periods in the window
MIN_POINTS       = 16               # samples of the uniform grid
MAIN_LOBE_BINS   = 4                # half width, 4-term Blackman-Harris
GUARD_BINS       = MAIN_LOBE_BINS + 1
SPLINE_MARGIN    = 16               # record samples kept either side of the window
PADDING          = 4                # zero padding of the spur search

# The spline is fitted to the window and SPLINE_MARGIN samples either side
# rather than to the whole record. A settling run can hold millions of points,
# and the effect of a cut end dies out within a few knots.


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SpectrumError(f"{name} must be a number, not {value!r}")
    value = float(value)
    if not np.isfinite(value):
        raise SpectrumError(f"{name} {value} is not finite")
    return value


def window_of(start, stop):
    start = number(start, "start")
    stop = number(stop, "stop")
    if not start < stop:
        raise SpectrumError(f"window start {start:.6g} s is not before its stop {stop:.6g} s")
    return start, stop


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def record_of(time, values):
    try:
        time = np.asarray(time, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("time and values must be arrays of numbers") from None
    if time.ndim != 1 or values.ndim != 1:
        raise SpectrumError("time and values must be one-dimensional")
    if len(time) != len(values):
        raise SpectrumError(f"{len(time)} times for {len(values)} values")
    if len(time) == 0:
        raise SpectrumError("the record is empty")
    if not np.all(np.isfinite(time)):
        raise SpectrumError("a time is not finite")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase")
    return time, values


def spectrum(time, values, start, stop, points, padding=1):
    """One-sided peak amplitude against frequency over [start, stop).

    The record is resampled on points uniform samples with a cubic spline and
    weighted with a periodic 4-term Blackman-Harris window. The amplitude is
    corrected for the coherent gain, so a sine on a bin centre reads its peak.
    padding interpolates the spectrum by zero padding the windowed record."""
    time, values = record_of(time, values)
    start, stop = window_of(start, stop)
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"window {start:.6g} s to {stop:.6g} s lies outside the record "
                            f"({time[0]:.6g} s to {time[-1]:.6g} s)")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < 2:
        raise SpectrumError(f"{inside} record samples inside the window, at least 2 are needed")
    if isinstance(points, bool) or not isinstance(points, numbers.Integral):
        raise SpectrumError(f"points must be a whole number, not {points!r}")
    if points < MIN_POINTS:
        raise SpectrumError(f"{points} points, at least {MIN_POINTS} are needed")
    points = int(points)
    if isinstance(padding, bool) or not isinstance(padding, numbers.Integral) or padding < 1:
        raise SpectrumError(f"padding must be a whole number of at least 1, not {padding!r}")

    # resample
    first = max(np.searchsorted(time, start, side="right") - 1 - SPLINE_MARGIN, 0)
    last = min(np.searchsorted(time, stop, side="left") + SPLINE_MARGIN, len(time) - 1)
    spline = CubicSpline(time[first:last + 1], values[first:last + 1])
    span = stop - start
    samples = spline(start + np.arange(points) * (span / points))

    # window and scale
    weights = windows.blackmanharris(points, sym=False)
    length = points * int(padding)
    amplitude = np.abs(np.fft.rfft(samples * weights, n=length)) / np.sum(weights)
    amplitude[1:] *= 2
    if length % 2 == 0:
        amplitude[-1] /= 2
    frequency = np.arange(len(amplitude)) / (span * int(padding))
    return frequency, amplitude


# ------------------------------------------------------------------------------
# Largest spur
# ------------------------------------------------------------------------------

def largest_spur(time, values, start, stop, carrier, band=SPUR_BAND, points_per_period=64):
    """Largest bin in the band outside the guard of the carrier and its harmonics.

    The guard is the window's main-lobe half width plus one bin on each side.
    A harmonic is guarded when its guard zone reaches into the band, so the
    skirt of one just outside the band is not read as a spur.

    The result also holds the padded spectrum itself, as frequency and
    amplitude arrays. The spectrum is zero padded four times, so a tone between two bins reads
    at most about 0.05 dB low in place of the window's 0.83 dB scalloping
    loss. The window should still hold whole carrier periods."""
    carrier = number(carrier, "carrier")
    if not carrier > 0:
        raise SpectrumError(f"carrier {carrier:.6g} Hz must be positive")
    start, stop = window_of(start, stop)
    span = stop - start
    if span * carrier < MIN_PERIODS * (1 - 1e-9):
        raise SpectrumError(f"window holds {span * carrier:.3f} carrier periods, "
                            f"at least {MIN_PERIODS} are needed")
    try:
        low, high = band
    except (TypeError, ValueError):
        raise SpectrumError(f"band must be a pair of frequencies, not {band!r}") from None
    low = number(low, "band low edge")
    high = number(high, "band high edge")
    if not low < high:
        raise SpectrumError(f"band low edge {low:.6g} Hz is not below its high edge {high:.6g} Hz")

    # grid
    per_period = number(points_per_period, "points per period")
    points = max(round(span * carrier * per_period), MIN_POINTS)
    nyquist = points / (2 * span)
    if not (0 < low and high < nyquist):
        raise SpectrumError(f"band {low:.6g} Hz to {high:.6g} Hz is not inside 0 to "
                            f"{nyquist:.6g} Hz (Nyquist at {per_period:g} points per period)")
    resolution = 1 / span
    guard = GUARD_BINS * resolution
    if carrier + guard >= nyquist:
        raise SpectrumError(f"carrier {carrier:.6g} Hz and its guard do not fit below "
                            f"Nyquist at {nyquist:.6g} Hz")

    frequency, amplitude = spectrum(time, values, start, stop, points, PADDING)

    # Distances to the carrier and its harmonics are compared in bins with a
    # small allowance, so a bin exactly GUARD_BINS away stays inside the guard.
    bins = frequency * span

    # carrier
    near = np.abs(bins - carrier * span) <= GUARD_BINS + 1e-6
    level = float(np.max(amplitude[near]))
    if not np.isfinite(level) or level == 0:
        raise SpectrumError(f"carrier amplitude {level:.6g} at {carrier:.6g} Hz "
                            f"is not finite and positive")

    # spur
    counted = (frequency >= low) & (frequency <= high)
    for order in range(1, int((high + guard) / carrier) + 1):
        counted &= np.abs(bins - order * carrier * span) > GUARD_BINS + 1e-6
    if not np.any(counted):
        raise SpectrumError(f"no bin of the band {low:.6g} Hz to {high:.6g} Hz lies "
                            f"outside the guard of the carrier and its harmonics")
    index = np.flatnonzero(counted)[np.argmax(amplitude[counted])]
    spur = amplitude[index]
    with np.errstate(divide="ignore"):
        dbc = 20 * np.log10(spur / level)

    return {
        "dbc":        float(dbc),
        "frequency":  float(frequency[index]),
        "carrier":    level,
        "resolution": resolution,
        "guard":      guard,
        "spectrum":   (frequency, amplitude),
    }


def spur_misses(dbc, limit=SPUR_LIMIT_DBC):
    """True when the spur is above the limit. A spur of -inf dBc (none) passes."""
    for value, name in ((dbc, "spur"), (limit, "limit")):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or np.isnan(value):
            raise SpectrumError(f"{name} {value!r} is not a level in dBc")
    if not np.isfinite(limit):
        raise SpectrumError(f"limit {limit} is not finite")
    return bool(dbc > limit)


# ------------------------------------------------------------------------------
# Spur from a known ripple
# ------------------------------------------------------------------------------

def scaled_spur(reference_dbc, reference_ripple, ripple):
    """Spur that a ripple gives where a reference ripple gave reference_dbc.

    A small ripple on a bias node modulates the carrier linearly, so each
    sideband follows the ripple's amplitude."""
    reference_dbc = number(reference_dbc, "reference spur")
    reference_ripple = number(reference_ripple, "reference ripple")
    ripple = number(ripple, "ripple")
    if not (reference_ripple > 0 and ripple > 0):
        raise SpectrumError(f"ripples {reference_ripple:.6g} and {ripple:.6g} must be positive")
    return reference_dbc + 20 * np.log10(ripple / reference_ripple)


def tone(frequency, amplitude, at, width):
    """Largest amplitude within width of the frequency at."""
    at, width = number(at, "tone frequency"), number(width, "tone width")
    frequency, amplitude = np.asarray(frequency, dtype=float), np.asarray(amplitude, dtype=float)
    if frequency.shape != amplitude.shape or frequency.ndim != 1:
        raise SpectrumError("frequency and amplitude must be arrays of one length")
    near = np.abs(frequency - at) <= width
    if not np.any(near):
        raise SpectrumError(f"no bin within {width:.6g} Hz of {at:.6g} Hz")
    return float(np.max(amplitude[near]))
