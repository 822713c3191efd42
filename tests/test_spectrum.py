# ==============================================================================
# test_spectrum.py   Largest spur on synthetic output records
# ==============================================================================

import numpy as np
import pytest

from spokelay import spectrum

CARRIER = 2.45e9
START   = 3e-9
STOP    = 203e-9      # 490 carrier periods, every test tone on a bin centre

# Random steps of 1 to 4 ps stand in for ngspice's adaptive tran step.
TIME = np.concatenate(([0.0], np.cumsum(np.random.default_rng(7).uniform(1e-12, 4e-12, 90000))))
TIME = TIME[TIME <= 206e-9]


def record(spurs=(), amplitude=1.0):
    """Carrier of the given peak plus spurs given as (Hz, dBc), each at its own phase."""
    phases = np.random.default_rng(11).uniform(0, 2 * np.pi, len(spurs) + 1)
    values = amplitude * np.cos(2 * np.pi * CARRIER * TIME + phases[0])
    for (frequency, dbc), phase in zip(spurs, phases[1:]):
        values = values + 10 ** (dbc / 20) * np.cos(2 * np.pi * frequency * TIME + phase)
    return values


def spur_of(values, **options):
    return spectrum.largest_spur(TIME, values, START, STOP, CARRIER, **options)


# ------------------------------------------------------------------------------
# Scale
# ------------------------------------------------------------------------------

def test_bin_centred_sine_reads_its_peak():
    frequency, amplitude = spectrum.spectrum(TIME, 0.7 * np.sin(2 * np.pi * CARRIER * TIME),
                                             START, STOP, 31360)
    assert frequency[1] == pytest.approx(1 / (STOP - START))
    assert frequency[490] == pytest.approx(CARRIER)
    assert amplitude[490] == pytest.approx(0.7, rel=1e-6)


# ------------------------------------------------------------------------------
# Single spur and limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dbc, tolerance", [(-40.0, 0.3), (-50.0, 0.5)])
def test_single_spur_reads_its_level(dbc, tolerance):
    result = spur_of(record([(CARRIER + 150e6, dbc)]))
    assert result["dbc"] == pytest.approx(dbc, abs=tolerance)
    assert abs(result["frequency"] - (CARRIER + 150e6)) <= result["resolution"]
    assert result["resolution"] == pytest.approx(5e6)
    assert result["guard"] == pytest.approx(25e6)


@pytest.mark.parametrize("dbc, misses", [(-44.9, True), (-45.1, False)])
def test_limit_read_from_a_record(dbc, misses):
    result = spur_of(record([(CARRIER - 200e6, dbc)]))
    assert spectrum.spur_misses(result["dbc"]) is misses


# ------------------------------------------------------------------------------
# Two spurs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lower, upper", [(-48.0, -42.0), (-42.0, -48.0)])
def test_larger_of_two_spurs_is_picked(lower, upper):
    spurs = [(CARRIER - 140e6, lower), (CARRIER + 230e6, upper)]
    frequency, dbc = max(spurs, key=lambda spur: spur[1])
    result = spur_of(record(spurs))
    assert result["dbc"] == pytest.approx(dbc, abs=0.3)
    assert abs(result["frequency"] - frequency) <= result["resolution"]


# ------------------------------------------------------------------------------
# Outside the band
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("outside", [(1.9e9, -20.0), (2 * CARRIER, -10.0)],
                         ids=["below_band", "second_harmonic"])
def test_tone_outside_the_band_is_ignored(outside):
    result = spur_of(record([outside, (CARRIER + 180e6, -55.0)]))
    assert result["dbc"] == pytest.approx(-55.0, abs=0.5)
    assert abs(result["frequency"] - (CARRIER + 180e6)) <= result["resolution"]


# ------------------------------------------------------------------------------
# Floor
# ------------------------------------------------------------------------------

# A pure carrier on the random grid measured about -187 dBc with the spline
# (linear interpolation gives about -110 dBc).

def test_pure_carrier_floor():
    assert spur_of(record())["dbc"] < -80.0


# ------------------------------------------------------------------------------
# Refused input
# ------------------------------------------------------------------------------

def with_nan():
    values = record()
    values[1000] = np.nan
    return TIME, values


def not_increasing():
    time = TIME.copy()
    time[1000] = time[999]
    return time, record()


@pytest.mark.parametrize("case, message", [
    (lambda: spur_of(with_nan()[1]), "not finite"),
    (lambda: spectrum.largest_spur(*not_increasing(), START, STOP, CARRIER), "does not increase"),
    (lambda: spectrum.largest_spur(TIME, record(), START, 210e-9, CARRIER), "outside the record"),
    (lambda: spectrum.largest_spur(TIME, record(), START, START + 19 / CARRIER, CARRIER),
     "19.000 carrier periods"),
    (lambda: spectrum.largest_spur([], [], START, STOP, CARRIER), "empty"),
    (lambda: spur_of(record(), band=(3.0e9, 2.0e9)), "not below"),
    (lambda: spur_of(record(amplitude=0.0)), "carrier amplitude"),
    (lambda: spur_of(record(), points_per_period=2), "Nyquist"),
    (lambda: spectrum.spectrum(TIME, record()[:-1], START, STOP, 1024), "times for"),
    (lambda: spectrum.spectrum(TIME, record(), START, STOP, 8), "at least 16"),
    (lambda: spectrum.spectrum(TIME, record(), STOP, START, 1024), "not before"),
    (lambda: spectrum.spectrum(TIME, record(), 5.0e-13, 6.0e-13, 1024), "0 record samples"),
], ids=["nan", "time_not_increasing", "window_outside", "under_20_periods", "empty",
        "band_reversed", "zero_carrier", "band_above_nyquist", "mismatched_lengths",
        "too_few_points", "start_after_stop", "no_samples_in_window"])
def test_refused(case, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        case()


@pytest.mark.parametrize("dbc", [None, float("nan"), "-50"])
def test_garbled_level_refused(dbc):
    with pytest.raises(spectrum.SpectrumError, match="not a level"):
        spectrum.spur_misses(dbc)


# ------------------------------------------------------------------------------
# Tone between bins
# ------------------------------------------------------------------------------

def test_spur_between_bins_reads_its_level():
    result = spur_of(record([(CARRIER + 152.5e6, -44.9)]))
    assert result["dbc"] == pytest.approx(-44.9, abs=0.1)
    assert spectrum.spur_misses(result["dbc"])


def test_padding_refused_below_one():
    with pytest.raises(spectrum.SpectrumError, match="padding"):
        spectrum.spectrum(TIME, record(), START, STOP, 31360, padding=0)


# ------------------------------------------------------------------------------
# Spur from a known ripple
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("reference, ripple, expected", [
    (2.0, 1.0, -46.0206), (1.0, 2.0, -33.9794), (1.0, 1.0, -40.0)])
def test_scaled_spur_follows_the_ripple(reference, ripple, expected):
    assert spectrum.scaled_spur(-40.0, reference, ripple) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("reference, ripple", [(0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0),
                                               (None, 1.0)])
def test_scaled_spur_refuses_a_garbled_ripple(reference, ripple):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.scaled_spur(-40.0, reference, ripple)


@pytest.mark.parametrize("at, expected", [(10.0, 3.0), (20.0, 5.0), (15.0, 5.0)])
def test_tone_is_the_largest_bin_near_it(at, expected):
    frequency = np.arange(0.0, 40.0, 1.0)
    amplitude = np.zeros(40)
    amplitude[9], amplitude[10], amplitude[20] = 2.0, 3.0, 5.0
    assert spectrum.tone(frequency, amplitude, at, 5.0) == expected


@pytest.mark.parametrize("at, width", [(100.0, 1.0), (10.0, float("nan"))])
def test_tone_outside_the_axis_fails(at, width):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(np.arange(40.0), np.ones(40), at, width)
