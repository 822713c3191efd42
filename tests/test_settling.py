# ==============================================================================
# test_settling.py   Settling rule on synthetic waveforms
# ==============================================================================

import math

import numpy as np
import pytest

from spokelay import settling

FREQUENCY = 2.45e9
STEPS = 100
TAU = 300.0          # periods


def waves(periods=400, amplitude=None, gc=None, gm=None):
    """Output sine and gate levels, each a function of time in periods."""
    time = np.arange(periods * STEPS + 1) / (STEPS * FREQUENCY)
    cycles = time * FREQUENCY
    amplitude = amplitude or (lambda t: 1.5 + 0 * t)
    gc = gc or (lambda t: 2.86 + 0 * t)
    gm = gm or (lambda t: 1.33 + 0 * t)
    return {"time": time,
            "v(out)": amplitude(cycles) * np.cos(2 * np.pi * cycles),
            "v(gc)": gc(cycles), "v(gm)": gm(cycles)}


def approaching(final, left, periods=400, tau=TAU):
    """A level that is still left short of final at the end of the last group
    of LONG_GROUP periods, seen as group means."""
    group = settling.LONG_GROUP

    # the group mean of an exponential lies at a fixed fraction of its end value
    mean_factor = tau / group * (math.exp(group / tau) - 1)
    start = left / (mean_factor * math.exp(-periods / tau))
    return lambda t: final - start * np.exp(-t / tau)


# ------------------------------------------------------------------------------
# Remaining change
# ------------------------------------------------------------------------------

def test_geometric_series_is_summed():
    # steps of 8 and 4: 4 x 0.5 / 0.5 = 4 still to come, either sign
    assert settling.remaining([0.0, 8.0, 12.0], 0.0) == pytest.approx(4.0)
    assert settling.remaining([12.0, 4.0, 0.0], 0.0) == pytest.approx(4.0)


def test_steps_that_do_not_shrink_never_settle():
    assert settling.remaining([0.0, 1.0, 2.0], 0.0) == math.inf
    assert settling.remaining([0.0, 1.0, 3.0], 0.0) == math.inf
    assert settling.remaining([0.0, 0.0, 1.0], 0.0) == math.inf


def test_turning_steps_count_their_own_size():
    assert settling.remaining([0.0, 2.0, 1.0], 0.0) == pytest.approx(1.0)
    assert settling.remaining([2.0, 0.0, 1.0], 0.0) == pytest.approx(1.0)


def test_steps_under_the_floor_count_their_own_size():
    assert settling.remaining([0.0, 1e-4, 2e-4], 2e-4) == pytest.approx(1e-4)
    assert settling.remaining([0.0, 1e-4, 2e-4], 0.9e-4) == math.inf


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, 2.0, 3.0, 4.0], [1.0, math.nan, 2.0],
                                    [1.0, math.inf, 2.0]])
def test_garbled_groups_fail(values):
    with pytest.raises(settling.SettlingError):
        settling.remaining(values, 0.0)


# ------------------------------------------------------------------------------
# Rule on waveforms
# ------------------------------------------------------------------------------

def test_steady_run_passes():
    figures = settling.settled(waves(), FREQUENCY)

    # linear interpolation of 100 points a period reads the fundamental 0.03 % low
    assert figures["amplitude_v"] == pytest.approx(1.5, rel=5e-4)
    assert figures["drift_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["remaining_v_gc"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rate", [0.02, -0.02])
def test_gate_creeping_20_mv_per_100_periods_fails(rate):
    creeping = waves(gc=lambda t: 2.86 + rate * t / 100)
    with pytest.raises(settling.SettlingError, match=r"v\(gc\) still to move inf"):
        settling.settled(creeping, FREQUENCY)


@pytest.mark.parametrize("left, passes", [(0.0049, True), (0.0051, False),
                                          (-0.0049, True), (-0.0051, False)])
def test_gate_left_just_inside_and_past(left, passes):
    run = waves(gm=approaching(1.33, left))
    if passes:
        figures = settling.settled(run, FREQUENCY)
        assert figures["remaining_v_gm"] == pytest.approx(abs(left), rel=0.02)
    else:
        with pytest.raises(settling.SettlingError, match=r"v\(gm\) still to move"):
            settling.settled(run, FREQUENCY)


@pytest.mark.parametrize("left_db, passes", [(0.049, True), (0.051, False),
                                             (-0.049, True), (-0.051, False)])
def test_envelope_left_just_inside_and_past(left_db, passes):
    decibels = approaching(0.0, left_db)
    run = waves(amplitude=lambda t: 1.5 * 10 ** (decibels(t) / 20))
    if passes:
        figures = settling.settled(run, FREQUENCY)
        assert figures["remaining_db"] == pytest.approx(abs(left_db), rel=0.05)
    else:
        with pytest.raises(settling.SettlingError, match="envelope still to move"):
            settling.settled(run, FREQUENCY)


@pytest.mark.parametrize("step_db, passes", [(0.049, True), (0.051, False), (-0.051, False)])
def test_local_envelope_step_just_inside_and_past(step_db, passes):
    # a step inside the last 16 periods, after which the level holds
    stop = 400

    def amplitude(t):
        return 1.5 * np.where(t > stop - settling.GROUP, 10 ** (step_db / 20), 1.0)

    run = waves(amplitude=amplitude)
    if passes:
        assert settling.settled(run, FREQUENCY)["drift_db"] == pytest.approx(step_db, abs=2e-3)
    else:
        with pytest.raises(settling.SettlingError, match="over the last 8 periods"):
            settling.settled(run, FREQUENCY)


@pytest.mark.parametrize("step", [0.0051, -0.0051])
def test_local_gate_step_past(step):
    run = waves(gc=lambda t: 2.86 + np.where(t > 400 - settling.GROUP, step, 0.0))
    with pytest.raises(settling.SettlingError, match=r"v\(gc\) [+-]5.1 mV over the last"):
        settling.settled(run, FREQUENCY)


def test_run_too_short_for_the_groups_fails():
    with pytest.raises(settling.SettlingError, match="3 groups of 100 periods"):
        settling.settled(waves(periods=299), FREQUENCY)


def test_missing_gate_fails():
    run = waves()
    del run["v(gm)"]
    with pytest.raises(settling.SettlingError, match=r"no column v\(gm\)"):
        settling.settled(run, FREQUENCY)


def test_silent_output_fails():
    run = waves(amplitude=lambda t: 0 * t)
    with pytest.raises(settling.SettlingError, match="no fundamental"):
        settling.settled(run, FREQUENCY)


def test_clock_ripple_of_the_lv_gate_passes():
    # the 100-period averages of the lv gate step by up to 0.31 mV either way
    ripple = waves(gm=lambda t: 1.33 + 0.00031 * np.sign(np.sin(np.pi * t / 100 + 0.1)))
    assert settling.settled(ripple, FREQUENCY)["remaining_v_gm"] <= 0.001
