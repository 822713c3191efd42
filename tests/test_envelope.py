# ==============================================================================
# test_envelope.py   RF envelope and enable settling time
# ==============================================================================

import shutil
import subprocess
import sys

import numpy as np
import pytest

from spokelay import envelope, spice, waveform
from spokelay.envelope import EnvelopeError

FREQUENCY = 2.45e9
PERIOD    = 1 / FREQUENCY
EDGE      = 10e-9
WINDOW    = 450e-9
TAU       = 200e-9
LOW       = 10 ** (-1 / 20)
HIGH      = 10 ** (1 / 20)


def uneven_time(stop, seed=7):
    random = np.random.default_rng(seed)
    step = waveform.MAX_STEP * PERIOD
    steps = random.uniform(0.1, 1.0, int(2 * stop / step) + 10) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def period_ends(count, edge=EDGE):
    return edge + np.arange(1, count + 1) * PERIOD


def settle(amplitudes, reference=1.0, edge=EDGE, **options):
    return envelope.settle(period_ends(len(amplitudes), edge), amplitudes, reference, edge,
                           **options)


# ------------------------------------------------------------------------------
# Envelope of a tone
# ------------------------------------------------------------------------------

def test_sine_amplitude_on_uneven_steps():
    time = uneven_time(40 * PERIOD)
    assert np.ptp(np.diff(time[:-1])) > 0.5 * waveform.MAX_STEP * PERIOD
    signal = 0.3 + 0.73 * np.sin(2 * np.pi * FREQUENCY * time + 1.1)
    ends, amplitudes = envelope.envelope(time, signal, FREQUENCY)
    assert len(ends) == 40
    assert ends == pytest.approx(np.arange(1, 41) * PERIOD, rel=1e-12)
    assert amplitudes == pytest.approx(np.full(40, 0.73), rel=1e-3)


def test_periods_start_at_the_given_time():
    time = uneven_time(20 * PERIOD)
    start = 4.5 * PERIOD
    amplitude = np.where(time < start, 0.2, 1.0)
    signal = amplitude * np.sin(2 * np.pi * FREQUENCY * (time - start))
    ends, amplitudes = envelope.envelope(time, signal, FREQUENCY, start=start)
    assert len(ends) == 15
    assert ends[0] == pytest.approx(start + PERIOD)
    assert amplitudes == pytest.approx(np.ones(15), rel=1e-3)


@pytest.mark.parametrize("case, message", [
    ("empty", "at least two"),
    ("lengths", "one length"),
    ("time back", "does not increase"),
    ("nan", "not finite"),
    ("coarse", "longer than"),
    ("short", "less than one"),
    ("frequency", "must be positive"),
])
def test_envelope_refuses(case, message):
    time = np.arange(0, 8 * 64 + 1) * (PERIOD / 64)
    signal = np.sin(2 * np.pi * FREQUENCY * time)
    frequency = FREQUENCY
    if case == "empty":
        time, signal = time[:0], signal[:0]
    if case == "lengths":
        signal = signal[:-1]
    if case == "time back":
        time[5] = time[4]
    if case == "nan":
        signal[9] = np.nan
    if case == "coarse":
        time = np.arange(0, 8 * 40 + 1) * (PERIOD / 40)
        signal = np.sin(2 * np.pi * FREQUENCY * time)
    if case == "short":
        time = time[:60]
        signal = signal[:60]
    if case == "frequency":
        frequency = 0.0
    with pytest.raises(EnvelopeError, match=message):
        envelope.envelope(time, signal, frequency)


# ------------------------------------------------------------------------------
# Reference from outside the window
# ------------------------------------------------------------------------------
# Amplitude as a single pole, a = A (1 - exp(-t / tau)), tau 200 ns:
#   within 1 dB once exp(-t / tau) <= 1 - 10^(-1/20) = 0.1087
#   t = tau ln(1 / 0.1087) = 200 ns * 2.219 = 443.7 ns
#   own end of a 450 ns window: 1 - exp(-2.25) = 0.8946 of A
#   0.8946 * 0.8913 = 0.7973, t = 200 ns * ln(1 / 0.2027) = 319.2 ns
# Power as a single pole, a = A sqrt(1 - exp(-t / tau)):
#   a^2 >= A^2 10^(-1/10) once exp(-t / tau) <= 1 - 0.7943 = 0.2057
#   t = 200 ns * ln(1 / 0.2057) = 316.3 ns
#   own window end: 0.8946 * 0.7943 = 0.7106, t = 200 ns * ln(1 / 0.2894) = 248.0 ns

def single_pole(t, shape):
    rise = 1 - np.exp(-np.clip(t, 0, None) / TAU)
    return rise if shape == "amplitude" else np.sqrt(rise)


def hand_ns(shape, end=np.inf):
    share = LOW ** (1 if shape == "amplitude" else 2)
    return 1e9 * TAU * np.log(1 / (1 - share * (1 - np.exp(-end / TAU))))


@pytest.mark.parametrize("shape", ["amplitude", "power"])
def test_settling_against_the_tran_reference(shape):
    amplitude = 1.3
    time = np.arange(round((EDGE + WINDOW) / PERIOD * 64) + 1) * (PERIOD / 64)
    rising = amplitude * single_pole(time - EDGE, shape)
    signal = rising * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    ends, amplitudes = envelope.envelope(time, signal, FREQUENCY, start=EDGE)

    result = envelope.settle(ends, amplitudes, amplitude, EDGE)
    assert result.entered
    assert result.settle_ns == pytest.approx(hand_ns(shape), rel=0.01)
    assert result.window_ns == pytest.approx(1e9 * WINDOW, abs=1e9 * PERIOD)

    # The own window end as reference reads far too early.
    own = envelope.settle(ends, amplitudes, amplitudes[-1], EDGE)
    assert own.settle_ns == pytest.approx(hand_ns(shape, WINDOW), rel=0.01)
    assert own.settle_ns < result.settle_ns - 60


def test_longer_window_reads_the_same():
    short = single_pole(period_ends(1102) - EDGE, "amplitude")
    long = single_pole(period_ends(2204) - EDGE, "amplitude")
    assert settle(short).settle_ns == settle(long).settle_ns
    assert settle(short, short[-1]).settle_ns < settle(long, long[-1]).settle_ns - 50


def test_slow_design_reads_the_window():
    amplitudes = 1 - np.exp(-(period_ends(1102) - EDGE) / 2e-6)
    result = settle(amplitudes)
    assert not result.entered
    assert result.settle_ns == result.window_ns == pytest.approx(1102 * PERIOD * 1e9)
    assert "never within 1 dB" in result.line


# ------------------------------------------------------------------------------
# Band edges at the last period
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("last_db, entered", [(0.99, True), (1.01, False)])
def test_last_period_at_the_band_edge(side, last_db, entered):
    amplitudes = np.full(50, 2.0)
    amplitudes[:10] = 0.5
    amplitudes[-1] = 2.0 * 10 ** (side * last_db / 20)
    result = settle(amplitudes, 2.0)
    assert result.entered == entered
    if entered:
        assert result.settle_ns == pytest.approx(10 * PERIOD * 1e9)
    else:
        assert result.settle_ns == result.window_ns == pytest.approx(50 * PERIOD * 1e9)


def test_band_is_inclusive_of_its_edges():
    amplitudes = np.array([0.5, LOW, HIGH, 1.0, LOW, HIGH])
    assert settle(amplitudes).settle_ns == pytest.approx(PERIOD * 1e9)


def test_in_band_from_the_first_period():
    result = settle(np.full(20, 1.05))
    assert result.entered
    assert result.settle_ns == pytest.approx(PERIOD * 1e9)
    assert "within 1 dB of 1 V from" in result.line


def test_overshoot_that_settles():
    # ringing, a = 1 - exp(-t / 40 ns) cos(2 pi t / 60 ns), judged on a 1 ps grid
    t = period_ends(600) - EDGE
    amplitudes = 1 - np.exp(-t / 40e-9) * np.cos(2 * np.pi * t / 60e-9)
    assert amplitudes.max() > HIGH
    fine = np.arange(0, t[-1], 1e-12)
    ringing = 1 - np.exp(-fine / 40e-9) * np.cos(2 * np.pi * fine / 60e-9)
    last = fine[np.flatnonzero((ringing < LOW) | (ringing > HIGH))[-1]]
    result = settle(amplitudes)
    assert result.entered
    assert result.settle_ns == pytest.approx(last * 1e9, abs=PERIOD * 1e9)


def test_decay_from_above():
    # a = 1 + 0.5 exp(-t / tau) enters once exp(-t / tau) <= (10^(1/20) - 1) / 0.5
    t = period_ends(1102) - EDGE
    result = settle(1 + 0.5 * np.exp(-t / TAU))
    hand = TAU * np.log(0.5 / (HIGH - 1))
    assert result.settle_ns == pytest.approx(hand * 1e9, abs=PERIOD * 1e9)


# ------------------------------------------------------------------------------
# Last excursion in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(0.3, 0.85), (0.85, 0.3), (1.5, 0.85), (0.85, 1.5)])
def test_late_excursion_decides(early, late):
    amplitudes = np.ones(100)
    amplitudes[10] = early
    amplitudes[60] = late
    assert settle(amplitudes).settle_ns == pytest.approx(61 * PERIOD * 1e9)


def test_excursion_before_the_edge_is_ignored():
    ends = period_ends(40, edge=0.0)
    amplitudes = np.ones(40)
    amplitudes[:10] = 0.1
    amplitudes[25] = 0.5
    edge = 10 * PERIOD
    assert envelope.settle(ends, amplitudes, 1.0, edge).settle_ns == pytest.approx(
        16 * PERIOD * 1e9)
    amplitudes[25] = 1.0
    assert envelope.settle(ends, amplitudes, 1.0, edge).settle_ns == pytest.approx(
        PERIOD * 1e9)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference", [np.nan, 0.0, -1.0, np.inf])
def test_bad_reference_fails(reference):
    with pytest.raises(EnvelopeError, match="reference amplitude"):
        settle(np.ones(10), reference)


@pytest.mark.parametrize("case, message", [
    ("empty", "at least two"),
    ("one period", "at least two"),
    ("time back", "do not increase"),
    ("time equal", "do not increase"),
    ("lengths", "one length"),
    ("nan amplitude", "not finite"),
    ("edge at the end", "after the edge .*: 1,"),
    ("band", "band 0.0 dB"),
])
def test_bad_periods_fail(case, message):
    times = period_ends(10)
    amplitudes = np.ones(10)
    edge, band = EDGE, 1.0
    if case == "empty":
        times, amplitudes = times[:0], amplitudes[:0]
    if case == "one period":
        times, amplitudes = times[:1], amplitudes[:1]
    if case == "time back":
        times = times[::-1].copy()
    if case == "time equal":
        times[4] = times[3]
    if case == "lengths":
        amplitudes = amplitudes[:-1]
    if case == "nan amplitude":
        amplitudes[3] = np.nan
    if case == "edge at the end":
        edge = times[-2]
    if case == "band":
        band = 0.0
    with pytest.raises(EnvelopeError, match=message):
        envelope.settle(times, amplitudes, 1.0, edge, band)


# ------------------------------------------------------------------------------
# Reference files
# ------------------------------------------------------------------------------

def test_reference_file_round_trip(tmp_path):
    path = tmp_path / "reference.txt"
    envelope.write_reference(path, 1.234)
    assert path.read_text() == "amplitude_v = 1.234\n"
    assert envelope.read_reference(path) == 1.234
    path.write_text("\n  amplitude_v=0.5  \n\n")
    assert envelope.read_reference(path) == 0.5


@pytest.mark.parametrize("text, message", [
    ("", "0 lines"),
    ("amplitude_v = 1.2\namplitude_v = 1.3\n", "2 lines"),
    ("amplitude_v = 1.2\nfrequency = 2.45e9\n", "2 lines"),
    ("amplitude = 1.2\n", "cannot read"),
    ("amplitude_v: 1.2\n", "cannot read"),
    ("amplitude_v = 1.2 V\n", "cannot read"),
    ("amplitude_v = 1,2\n", "not a number"),
    ("amplitude_v = nan\n", "finite and positive"),
    ("amplitude_v = 0\n", "finite and positive"),
    ("amplitude_v = -0.8\n", "finite and positive"),
])
def test_garbled_reference_file_fails(tmp_path, text, message):
    path = tmp_path / "reference.txt"
    path.write_text(text)
    with pytest.raises(EnvelopeError, match=message):
        envelope.read_reference(path)


def test_reference_writer_refuses_zero(tmp_path):
    with pytest.raises(EnvelopeError, match="finite and positive"):
        envelope.write_reference(tmp_path / "reference.txt", 0.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_case(tmp_path, amplitude=0.8, tau=6e-9):
    time = np.arange(round((EDGE + 30e-9) / PERIOD * 64) + 1) * (PERIOD / 64)
    rising = amplitude * (1 - np.exp(-np.clip(time - EDGE, 0, None) / tau))
    signal = rising * np.sin(2 * np.pi * FREQUENCY * time)
    lines = ["time v(out)"] + [f"{t:.12e} {v:.12e}" for t, v in zip(time, signal)]
    wavefile = tmp_path / "waves.txt"
    wavefile.write_text("\n".join(lines) + "\n")
    reference = tmp_path / "reference.txt"
    envelope.write_reference(reference, amplitude)
    return wavefile, reference


def arguments(wavefile, reference, vector="v(out)", edge=EDGE):
    return [str(wavefile), "--vector", vector, "--frequency", "2.45e9", "--edge", repr(edge),
            "--reference-file", str(reference)]


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            figures[name.strip()] = float(value)
    return figures


def test_cli_prints_the_figures(tmp_path, capsys):
    assert envelope.main(arguments(*write_case(tmp_path))) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["settle_ns", "entered", "window_ns"]
    assert figures["settle_ns"] == pytest.approx(6 * np.log(1 / (1 - LOW)), abs=1e9 * PERIOD)
    assert figures["entered"] == 1
    assert figures["window_ns"] == pytest.approx(30, abs=1e9 * PERIOD)


def test_cli_prints_the_window_when_never_settled(tmp_path, capsys):
    assert envelope.main(arguments(*write_case(tmp_path, tau=60e-9))) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["entered"] == 0
    assert figures["settle_ns"] == figures["window_ns"] == pytest.approx(30, abs=1e9 * PERIOD)


@pytest.mark.parametrize("case", ["no wave file", "no vector", "garbled wave file",
                                  "no reference file", "garbled reference", "edge past the end"])
def test_cli_fails_without_figures(tmp_path, capsys, case):
    wavefile, reference = write_case(tmp_path)
    vector, edge = "v(out)", EDGE
    if case == "no wave file":
        wavefile = tmp_path / "none.txt"
    if case == "no vector":
        vector = "v(rfout)"
    if case == "garbled wave file":
        wavefile.write_text(wavefile.read_text().replace("e-0", "x-0", 1))
    if case == "no reference file":
        reference = tmp_path / "none_reference.txt"
    if case == "garbled reference":
        reference.write_text("amplitude_v = 0.8 at tt\n")
    if case == "edge past the end":
        edge = 60e-9
    assert envelope.main(arguments(wavefile, reference, vector, edge)) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("envelope: ")


# ------------------------------------------------------------------------------
# ngspice transient as a second method
# ------------------------------------------------------------------------------

def test_ngspice_rc_envelope_agrees(root, tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    workdir = tmp_path / "run"
    workdir.mkdir()
    shutil.copy(root / "tests/cases/envelope_rc.sp", workdir / "deck.sp")
    spice.run("deck.sp", workdir, timeout=120)
    wavefile = workdir / "envelope_rc.txt"

    # against the RC in the deck, averaged over each period
    amplitude, tau, edge = 0.8, 6e-9, 8 * PERIOD
    waves = waveform.read_wrdata(wavefile)
    ends, amplitudes = envelope.envelope(waves["time"], waves["v(out)"], FREQUENCY, start=edge)
    assert len(ends) == 64
    starts = ends - PERIOD - edge
    hand = amplitude * (1 - tau / PERIOD * np.exp(-starts / tau) * (1 - np.exp(-PERIOD / tau)))
    assert np.max(np.abs(amplitudes - hand)) < 5e-3 * amplitude

    # through the command line, as the enable bench calls it
    reference = workdir / "reference.txt"
    envelope.write_reference(reference, amplitude)
    command = [sys.executable, "-m", "spokelay.envelope",
               *arguments(wavefile, reference, edge=edge)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["entered"] == 1
    assert figures["settle_ns"] == pytest.approx(1e9 * tau * np.log(1 / (1 - LOW)),
                                                 abs=1e9 * PERIOD)
