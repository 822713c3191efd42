# ==============================================================================
# envelope.py   RF envelope per period and enable settling time
# ==============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spokelay import waveform
from spokelay.waveform import WaveformError


class EnvelopeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

def envelope(time, signal, frequency, start=None):
    """Fundamental amplitude over each whole period from start (default the
    first time point); returns the period end times and the amplitudes."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not (np.isfinite(frequency) and frequency > 0):
        raise EnvelopeError(f"frequency {frequency} must be positive")
    if time.ndim != 1 or time.shape != signal.shape:
        raise EnvelopeError(f"time and signal must be 1-D arrays of one length, "
                            f"not {time.shape} and {signal.shape}")
    if len(time) < 2:
        raise EnvelopeError(f"time points: {len(time)}, at least two are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise EnvelopeError("a time or signal value is not finite")
    if np.any(np.diff(time) <= 0):
        raise EnvelopeError("time does not increase")
    if start is None:
        start = time[0]
    if not np.isfinite(start):
        raise EnvelopeError(f"start {start} is not finite")

    # whole periods only
    period = 1 / frequency
    span = (time[-1] - start) / period
    periods = int(np.floor(span + waveform.PERIOD_TOLERANCE))
    if periods < 1:
        raise EnvelopeError(f"the file holds {span:.3f} periods after {start:.6g} s, "
                            f"less than one at {frequency:.6g} Hz")

    # one DFT per period
    try:
        samples = waveform.resample({"time": time, "signal": signal}, "signal",
                                    start, periods, frequency)
    except WaveformError as error:
        raise EnvelopeError(str(error)) from None
    rows = samples.reshape(periods, waveform.POINTS_PER_PERIOD)
    amplitudes = np.array([waveform.amplitudes(row, 1, harmonics=1)[0] for row in rows])
    ends = start + np.arange(1, periods + 1) * period
    return ends, amplitudes


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Settle:
    settle_ns: float
    entered:   bool
    window_ns: float
    reference: float
    band_db:   float

    @property
    def line(self):
        if self.entered:
            return (f"within {self.band_db:g} dB of {self.reference:.6g} V "
                    f"from {self.settle_ns:.6g} ns after the edge "
                    f"(window {self.window_ns:.6g} ns)")
        return (f"never within {self.band_db:g} dB of {self.reference:.6g} V "
                f"in the {self.window_ns:.6g} ns window after the edge, "
                f"so the window length is given as the settling time")


def settle(times, amplitudes, reference, edge, band_db=1.0):
    """Time after edge (s) to the end of the last period outside the band.

    A period that straddles the edge counts as after it. With no period
    outside, the figure is the end of the first period after the edge."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)

    # inputs
    if not (np.isfinite(reference) and reference > 0):
        raise EnvelopeError(f"reference amplitude {reference} must be finite and positive")
    if not (np.isfinite(band_db) and band_db > 0):
        raise EnvelopeError(f"band {band_db} dB must be finite and positive")
    if not np.isfinite(edge):
        raise EnvelopeError(f"edge {edge} is not finite")
    if times.ndim != 1 or times.shape != amplitudes.shape:
        raise EnvelopeError(f"times and amplitudes must be 1-D arrays of one length, "
                            f"not {times.shape} and {amplitudes.shape}")
    if len(times) < 2:
        raise EnvelopeError(f"periods: {len(times)}, at least two are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(amplitudes))):
        raise EnvelopeError("a period time or amplitude is not finite")
    if np.any(np.diff(times) <= 0):
        raise EnvelopeError("period times do not increase")

    # periods after the edge
    tolerance = waveform.PERIOD_TOLERANCE * np.min(np.diff(times))
    after = times > edge + tolerance
    if np.count_nonzero(after) < 2:
        raise EnvelopeError(f"periods after the edge at {edge:.6g} s: "
                            f"{np.count_nonzero(after)}, at least two are needed")
    times = times[after]
    amplitudes = amplitudes[after]

    # last excursion
    low = reference * 10 ** (-band_db / 20)
    high = reference * 10 ** (band_db / 20)
    outside = np.flatnonzero((amplitudes < low) | (amplitudes > high))
    last = outside[-1] if len(outside) else 0
    entered = not len(outside) or last < len(times) - 1

    # A design that never enters the band reads the window length. That only
    # fails the row when the window after the edge runs past the limit.
    return Settle(settle_ns=float((times[last] - edge) * 1e9),
                  entered=bool(entered),
                  window_ns=float((times[-1] - edge) * 1e9),
                  reference=float(reference),
                  band_db=float(band_db))


# ------------------------------------------------------------------------------
# Reference files
# ------------------------------------------------------------------------------
# The tran bench writes its steady-state fundamental at the corner as exactly
# one line 'amplitude_v = <peak volts>'. Blank lines are ignored.

REFERENCE = re.compile(r"^\s*amplitude_v\s*=\s*(\S+)\s*$")


def write_reference(path, amplitude):
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise EnvelopeError(f"reference amplitude {amplitude} must be finite and positive")
    Path(path).write_text(f"amplitude_v = {amplitude:.9g}\n")


def read_reference(path):
    """Reference amplitude (V peak) of a reference file."""
    path = Path(path)
    if not path.is_file():
        raise EnvelopeError(f"{path}: reference file is missing")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if len(lines) != 1:
        raise EnvelopeError(f"{path}: {len(lines)} lines, the file must hold exactly "
                            f"one line 'amplitude_v = <volts>'")
    number, line = lines[0]
    match = REFERENCE.match(line)
    if not match:
        raise EnvelopeError(f"{path}:{number}: cannot read '{line.strip()}', "
                            f"expected 'amplitude_v = <volts>'")
    try:
        amplitude = float(match.group(1))
    except ValueError:
        raise EnvelopeError(f"{path}:{number}: '{match.group(1)}' is not a number") from None
    if not (np.isfinite(amplitude) and amplitude > 0):
        raise EnvelopeError(f"{path}:{number}: reference amplitude {amplitude} "
                            f"must be finite and positive")
    return amplitude


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m spokelay.envelope",
                                     description="Settling time of the RF envelope after an edge")
    parser.add_argument("wavefile")
    parser.add_argument("--vector", required=True, help="output voltage, e.g. v(out)")
    parser.add_argument("--frequency", type=float, required=True, help="Hz")
    parser.add_argument("--edge", type=float, required=True, help="EN rising, s")
    parser.add_argument("--reference-file", required=True,
                        help="tran bench steady state, one line 'amplitude_v = <volts>'")
    parser.add_argument("--band-db", type=float, default=1.0)
    args = parser.parse_args(argv)

    try:
        reference = read_reference(args.reference_file)
        waves = waveform.read_wrdata(args.wavefile)
        signal = waveform.column(waves, args.vector)
        ends, amplitudes = envelope(waves["time"], signal, args.frequency, start=args.edge)
        result = settle(ends, amplitudes, reference, args.edge, args.band_db)
    except (EnvelopeError, WaveformError) as error:
        print(f"envelope: {error}", file=sys.stderr)
        return 1
    print(f"{'settle_ns':20s} = {result.settle_ns:.6g}")
    print(f"{'entered':20s} = {int(result.entered)}")
    print(f"{'window_ns':20s} = {result.window_ns:.6g}")
    print(f"# {result.line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
