# ==============================================================================
# waveform.py   ngspice waveform files and numpy FFT figures
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
# The decks write with 'set wr_vecnames' and 'set wr_singlescale', so the
# first line names the columns and the first column is time.

def read_wrdata(path):
    """Columns of a headed wrdata file by vector name, time first."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first line must name the columns, time first "
                            "(write with 'set wr_vecnames' and 'set wr_singlescale')")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: a column name appears twice")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} values for {len(names)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}


def column(waves, name):
    """One vector, matched without regard to case."""
    for key, values in waves.items():
        if key.lower() == name.lower():
            return values
    raise WaveformError(f"no column {name} in the waveform file "
                        f"(columns: {' '.join(waves)})")


# ------------------------------------------------------------------------------
# Window and resampling
# ------------------------------------------------------------------------------

POINTS_PER_PERIOD = 256
PERIOD_TOLERANCE  = 1e-3    # of a period, on the window length and the file span
MAX_STEP          = 1 / 50  # of a period, largest time step inside the window
SUPPLY_FLOOR      = 1e-3    # share of the summed supply power

# A supply that carries only gate or leakage current can average slightly
# below zero from solver noise, so it may read negative by SUPPLY_FLOOR.
# Anything larger is taken as a supply with its current sense swapped.

# Current sense of a vector. ngspice's i(vname) runs from the + node to the
# - node inside the source, so a source that delivers power reads negative.
SOURCE  = "source"   # + node faces the circuit, the current into it is -i(vname)
AMMETER = "ammeter"  # 0 V source whose - node faces the circuit, the current is +i(vname)
SENSES  = {SOURCE: -1.0, AMMETER: 1.0}


def period_count(start, stop, frequency):
    """Whole periods between two times, refused when the span is not whole."""
    span = (stop - start) * frequency
    count = round(span)
    if count < 1 or abs(span - count) > PERIOD_TOLERANCE:
        raise WaveformError(f"window {start:.6g} s to {stop:.6g} s is {span:.6f} periods "
                            f"at {frequency:.6g} Hz, not a whole count "
                            f"(tolerance {PERIOD_TOLERANCE} of a period)")
    return count


def last_periods(waves, frequency, periods):
    """Start and stop of the last whole periods of a file."""
    if periods < 1:
        raise WaveformError(f"the period count must be at least 1, not {periods}")
    time = waves["time"]
    held = (time[-1] - time[0]) * frequency
    if periods > held + PERIOD_TOLERANCE:
        raise WaveformError(f"{periods} periods asked but the file holds {held:.3f} "
                            f"at {frequency:.6g} Hz")
    return time[-1] - periods / frequency, time[-1]


def resample(waves, name, start, periods, frequency):
    """One vector on a uniform grid of POINTS_PER_PERIOD over the window."""
    time = waves["time"]
    period = 1 / frequency
    stop = start + periods * period
    if start < time[0] - PERIOD_TOLERANCE * period or stop > time[-1] + PERIOD_TOLERANCE * period:
        raise WaveformError(f"window {start:.6g} s to {stop:.6g} s lies outside the file "
                            f"({time[0]:.6g} s to {time[-1]:.6g} s)")

    # Linear interpolation lowers harmonic k by about sinc(k h / T)^2 for a step h
    # (0.011 dB on the fundamental at MAX_STEP), so a coarse file is refused
    # rather than read low. The 1e-9 allows for rounding in the printed times.
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    step = np.max(np.diff(time[first:last + 1]))
    if step > MAX_STEP * period * (1 + 1e-9):
        raise WaveformError(f"time step of {step:.4g} s in the window is longer than "
                            f"{MAX_STEP:.3g} of a period ({MAX_STEP * period:.4g} s)")

    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    return np.interp(grid, time, column(waves, name))


# ------------------------------------------------------------------------------
# Spectrum and power
# ------------------------------------------------------------------------------

def amplitudes(samples, periods, harmonics=2):
    """Peak amplitude of each harmonic, from 1 up, of a whole-period record."""
    spectrum = np.fft.rfft(samples) / len(samples)
    return [2 * abs(spectrum[k * periods]) for k in range(1, harmonics + 1)]


def average_power(waves, voltage, current, sense, start, periods, frequency):
    """Mean of v times the current into the circuit over the window."""
    if sense not in SENSES:
        raise WaveformError(f"current sense must be {' or '.join(SENSES)}, not {sense!r}")
    volts = resample(waves, voltage, start, periods, frequency)
    amps = SENSES[sense] * resample(waves, current, start, periods, frequency)
    return float(np.mean(volts * amps))


def supply_name(current):
    name = current.lower().removesuffix("#branch")
    if name.startswith("i(") and name.endswith(")"):
        name = name[2:-1]
    return re.sub(r"\W+", "_", name).strip("_")


def dbm(watts):
    return 10 * np.log10(watts / 1e-3)


# ------------------------------------------------------------------------------
# Phasors and reflection
# ------------------------------------------------------------------------------
# A phasor is the complex peak of the fundamental over whole periods from start,
# its phase read against cos(2 pi f (t - start)): A cos(2 pi f t + p) reads
# A exp(j p) when start is a whole number of periods.

def phasor(waves, name, start, periods, frequency):
    """Peak phasor of the fundamental of one vector over whole periods from start."""
    if not frequency > 0:
        raise WaveformError(f"frequency {frequency} must be positive")
    if not periods >= 1 or not float(periods).is_integer():
        raise WaveformError(f"the period count must be a whole number of at least 1, "
                            f"not {periods}")
    periods = int(periods)
    samples = resample(waves, name, start, periods, frequency)
    return complex(2 * np.fft.rfft(samples)[periods] / len(samples))


def fundamental_power(waves, voltage, current, sense, start, periods, frequency):
    """Power at the fundamental into the circuit, 0.5 Re(V1 conj(I1)), in W."""
    if sense not in SENSES:
        raise WaveformError(f"current sense must be {' or '.join(SENSES)}, not {sense!r}")
    volts = phasor(waves, voltage, start, periods, frequency)
    amps = SENSES[sense] * phasor(waves, current, start, periods, frequency)
    return 0.5 * (volts * np.conj(amps)).real


def impedance(waves, voltage, current, sense, start, periods, frequency):
    """V1 / I1 at the fundamental, I1 the current into the circuit (see SENSES)."""
    if sense not in SENSES:
        raise WaveformError(f"current sense must be {' or '.join(SENSES)}, not {sense!r}")
    volts = phasor(waves, voltage, start, periods, frequency)
    amps = SENSES[sense] * phasor(waves, current, start, periods, frequency)
    for name, value in ((voltage, volts), (current, amps)):
        if abs(value) == 0:
            raise WaveformError(f"{name} has no fundamental at {frequency:.6g} Hz, "
                                f"so there is no impedance")
    return volts / amps


def reflection(impedance, reference):
    """(Z - R) / (Z + R) against a positive real reference R."""
    if (isinstance(reference, (complex, np.complexfloating)) or not np.isfinite(reference)
            or not reference > 0):
        raise WaveformError(f"reference {reference} must be a positive finite real number "
                            f"of ohms")
    impedance = complex(impedance)
    if not np.isfinite(impedance):
        raise WaveformError(f"impedance {impedance} is not finite")
    if impedance + reference == 0:
        raise WaveformError(f"impedance {impedance} is minus the reference; "
                            f"the reflection is not finite")
    return (impedance - reference) / (impedance + reference)


def reflection_db(gamma):
    """20 log10 |gamma|, negative for a passive port (the return loss is its negative)."""
    gamma = complex(gamma)
    if not np.isfinite(gamma):
        raise WaveformError(f"reflection {gamma} is not finite")
    if abs(gamma) == 0:
        raise WaveformError("reflection of 0 has no finite figure in dB")
    return float(20 * np.log10(abs(gamma)))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures_between(waves, frequency, start, stop, load, output, input, supplies,
                    input_sense=SOURCE, supply_sense=SOURCE):
    """Output, input and supply figures over a window of whole periods.

    output is the output voltage vector across the load, input a pair of
    voltage and current vectors, supplies a list of such pairs."""
    if not frequency > 0 or not load > 0:
        raise WaveformError(f"frequency {frequency} and load {load} must be positive")
    if not supplies:
        raise WaveformError("at least one supply is needed")
    periods = period_count(start, stop, frequency)

    # output fundamental and second harmonic
    first, second = amplitudes(resample(waves, output, start, periods, frequency), periods)
    if not first > 0:
        raise WaveformError(f"{output} has no fundamental at {frequency:.6g} Hz")
    pout = first ** 2 / (2 * load)

    # Input at the fundamental only. The harmonics that a driven stage sends back
    # into its source are not drive, and the mean of v x i would count them.
    pin = fundamental_power(waves, *input, input_sense, start, periods, frequency)
    if not pin > 0:
        raise WaveformError(f"input {input[0]}, {input[1]} takes {pin * 1e3:.4g} mW; "
                            f"the power into the input must be positive (check the current sense)")

    # supplies
    each = {}
    for voltage, current in supplies:
        name = supply_name(current)
        if name in each:
            raise WaveformError(f"supply {name} is listed twice")
        each[name] = average_power(waves, voltage, current, supply_sense, start, periods, frequency)
    total = sum(abs(power) for power in each.values())
    for name, power in each.items():
        if power < -SUPPLY_FLOOR * total:
            raise WaveformError(f"supply {name} takes in {-power * 1e3:.4g} mW instead of "
                                f"delivering it (check the current sense)")
    pdc = sum(each.values())
    if not pdc > 0:
        raise WaveformError("the supplies deliver no DC power")

    result = {
        "pout_fft_dbm": dbm(pout),
        "pin_fft_dbm":  dbm(pin),
        "pdc_fft_mw":   pdc * 1e3,
        "pae_fft_pct":  100 * (pout - pin) / pdc,
        "gain_fft_db":  10 * np.log10(pout / pin),
        "h2_fft_dbc":   20 * np.log10(second / first) if second > 0 else -np.inf,
    }
    result.update({f"pdc_fft_mw_{name}": power * 1e3 for name, power in each.items()})
    return {key: float(value) for key, value in result.items()}


def figures(waves, frequency, periods, load, output, input, supplies,
            input_sense=SOURCE, supply_sense=SOURCE):
    """The same figures over the last whole periods of the file."""
    if not frequency > 0:
        raise WaveformError(f"frequency {frequency} must be positive")
    start, stop = last_periods(waves, frequency, periods)
    return figures_between(waves, frequency, start, stop, load, output, input, supplies,
                           input_sense, supply_sense)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.waveform",
                                     description="FFT figures of a headed wrdata file")
    parser.add_argument("wavefile")
    parser.add_argument("--frequency", type=float, required=True, help="Hz")
    parser.add_argument("--periods", type=int, required=True, help="last whole periods read")
    parser.add_argument("--load", type=float, required=True, help="ohm")
    parser.add_argument("--output", required=True, metavar="VOLTAGE")
    parser.add_argument("--input", nargs=2, required=True, metavar=("VOLTAGE", "CURRENT"))
    parser.add_argument("--supply", nargs=2, action="append", required=True,
                        metavar=("VOLTAGE", "CURRENT"))
    parser.add_argument("--input-sense", choices=list(SENSES), default=SOURCE)
    parser.add_argument("--supply-sense", choices=list(SENSES), default=SOURCE)
    args = parser.parse_args(argv)

    try:
        waves = read_wrdata(args.wavefile)
        result = figures(waves, args.frequency, args.periods, args.load, args.output,
                         args.input, args.supply, args.input_sense, args.supply_sense)
    except WaveformError as error:
        print(f"waveform: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name:20s} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
