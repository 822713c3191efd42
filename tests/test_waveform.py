# ==============================================================================
# test_waveform.py   Waveform files and numpy FFT figures
# ==============================================================================

import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from spokelay import spice, waveform


def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def test_headed_file_reads_by_name(tmp_path):
    path = write(tmp_path, " time v(a) i(v1)\n 0 0.5 -1e-3\n 1e-12 0.25 -2e-3\n")
    waves = waveform.read_wrdata(path)
    assert list(waves) == ["time", "v(a)", "i(v1)"]
    assert waves["v(a)"][1] == pytest.approx(0.25)
    assert waveform.column(waves, "I(V1)")[0] == pytest.approx(-1e-3)


def test_missing_column_fails(tmp_path):
    waves = waveform.read_wrdata(write(tmp_path, "time v(a)\n0 1\n1 2\n"))
    with pytest.raises(waveform.WaveformError, match="no column v\\(b\\)"):
        waveform.column(waves, "v(b)")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("0 1\n1 2\n", "name the columns"),
    ("time v(a)\n0 1\n1 x\n", "cannot read"),
    ("time v(a)\n0 1\n1 2 3\n", "3 values for 2 columns"),
    ("time v(a)\n0 1\n", "fewer than two"),
    ("time v(a)\n0 1\n0 2\n", "does not increase"),
    ("time v(a)\n0 1\n1 nan\n", "not finite"),
    ("time v(a) v(a)\n0 1 1\n1 2 2\n", "twice"),
])
def test_garbled_files_fail(tmp_path, text, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.read_wrdata(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="missing"):
        waveform.read_wrdata(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------

FREQUENCY = 2.45e9
PERIOD    = 1 / FREQUENCY
STEP      = PERIOD / waveform.POINTS_PER_PERIOD


def uniform_time(periods, step=STEP):
    return np.arange(round(periods * PERIOD / step) + 1) * step


def tone(time, amplitude, harmonic=1, phase_deg=0.0):
    return amplitude * np.sin(2 * np.pi * harmonic * FREQUENCY * time + np.radians(phase_deg))


def write_waves(tmp_path, time, columns, name="wave.txt"):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data]
    return write(tmp_path, "\n".join(lines) + "\n", name)


def bench(time, output=None, supply_amps=-62.5e-3):
    """Output, input and one 1.2 V supply, every power known by hand."""
    return {
        "v(rfout)": tone(time, 1.0) if output is None else output,
        "v(rfin)":  tone(time, 0.5),
        "i(vin)":   -tone(time, 0.02, phase_deg=-60),
        "v(vdd)":   np.full_like(time, 1.2),
        "i(vdd)":   supply_amps + tone(time, 40e-3),
    }


def measure(waves, periods=8, supplies=(("v(vdd)", "i(vdd)"),), **options):
    return waveform.figures(waves, FREQUENCY, periods, 50, "v(rfout)", ("v(rfin)", "i(vin)"),
                            list(supplies), **options)


def load(tmp_path, time, columns):
    return waveform.read_wrdata(write_waves(tmp_path, time, columns))


# ------------------------------------------------------------------------------
# Output power and second harmonic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("peak, hand_dbm", [(1.0, 10.0), (2.0, 10 + 20 * np.log10(2))])
def test_sine_gives_hand_power(tmp_path, peak, hand_dbm):
    time = uniform_time(8)
    result = measure(load(tmp_path, time, bench(time, tone(time, peak) + 0.6)))
    assert result["pout_fft_dbm"] == pytest.approx(hand_dbm, abs=1e-6)


def test_second_harmonic_in_dbc(tmp_path):
    time = uniform_time(8)
    output = tone(time, 1.0) + tone(time, 0.05, 2, 70) + tone(time, 0.2, 3)
    result = measure(load(tmp_path, time, bench(time, output)))
    assert result["h2_fft_dbc"] == pytest.approx(20 * np.log10(0.05), abs=1e-6)
    assert result["pout_fft_dbm"] == pytest.approx(10.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("span", [8.0, 8.0009, 7.9991])
def test_whole_window_within_tolerance(span):
    assert waveform.period_count(1e-9, 1e-9 + span * PERIOD, FREQUENCY) == 8


@pytest.mark.parametrize("span", [8.0011, 7.9989, 8.5, 0.4])
def test_window_not_whole_is_refused(span):
    with pytest.raises(waveform.WaveformError, match="not a whole count"):
        waveform.period_count(1e-9, 1e-9 + span * PERIOD, FREQUENCY)


def test_figures_between_refuse_a_partial_window(tmp_path):
    time = uniform_time(10)
    waves = load(tmp_path, time, bench(time))
    arguments = (50, "v(rfout)", ("v(rfin)", "i(vin)"), [("v(vdd)", "i(vdd)")])
    result = waveform.figures_between(waves, FREQUENCY, PERIOD, 9 * PERIOD, *arguments)
    assert result["pout_fft_dbm"] == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(waveform.WaveformError, match="not a whole count"):
        waveform.figures_between(waves, FREQUENCY, PERIOD, 9.3 * PERIOD, *arguments)
    with pytest.raises(waveform.WaveformError, match="outside the file"):
        waveform.figures_between(waves, FREQUENCY, 2 * PERIOD, 12 * PERIOD, *arguments)


def test_file_must_hold_the_periods(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    assert measure(waves, periods=8)["pout_fft_dbm"] == pytest.approx(10.0, abs=1e-6)
    with pytest.raises(waveform.WaveformError, match="9 periods asked but the file holds 8.000"):
        measure(waves, periods=9)
    with pytest.raises(waveform.WaveformError, match="at least 1"):
        measure(waves, periods=0)


def test_last_periods_skip_the_transient(tmp_path):
    time = uniform_time(12)
    settled = time >= 4 * PERIOD
    output = np.where(settled, tone(time, 1.0), tone(time, 3.0) + 0.8)
    waves = load(tmp_path, time, bench(time, output))
    assert measure(waves, periods=8)["pout_fft_dbm"] == pytest.approx(10.0, abs=1e-6)
    assert measure(waves, periods=12)["pout_fft_dbm"] > 11


@pytest.mark.parametrize("fraction, passes", [(1 / 50, True), (1 / 49.5, False)])
def test_coarse_time_step_is_refused(tmp_path, fraction, passes):
    time = uniform_time(8, fraction * PERIOD)
    waves = load(tmp_path, time, bench(time))
    if passes:
        assert measure(waves)["pout_fft_dbm"] == pytest.approx(10.0, abs=0.02)
    else:
        with pytest.raises(waveform.WaveformError, match="longer than"):
            measure(waves)


def test_uneven_steps_resample_close_to_hand(tmp_path):
    random = np.random.default_rng(7)
    steps = random.uniform(0.1, 1.0, 2000) * waveform.MAX_STEP * PERIOD
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < 12 * PERIOD]
    time = np.append(time, 12 * PERIOD)
    assert np.ptp(np.diff(time[:-1])) > 0.5 * waveform.MAX_STEP * PERIOD
    output = tone(time, 1.0, phase_deg=20) + tone(time, 0.1, 2, 45)
    result = measure(load(tmp_path, time, bench(time, output)))
    assert result["pout_fft_dbm"] == pytest.approx(10.0, abs=0.02)
    assert result["h2_fft_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert result["pin_fft_dbm"] == pytest.approx(10 * np.log10(2.5), abs=0.02)


# ------------------------------------------------------------------------------
# Input, supplies, PAE and gain
# ------------------------------------------------------------------------------

def test_pae_and_gain_by_hand(tmp_path):
    time = uniform_time(8)
    columns = bench(time, tone(time, 2.0))
    columns["v(vbias)"] = np.full_like(time, 1.0)
    columns["i(vbias)"] = np.full_like(time, -5e-3)
    waves = load(tmp_path, time, columns)
    result = measure(waves, supplies=[("v(vdd)", "i(vdd)"), ("v(vbias)", "i(vbias)")])

    # 40 mW out, 0.5 V by 20 mA at 60 degrees in, 75 + 5 mW of supply
    assert result["pout_fft_dbm"] == pytest.approx(10 * np.log10(40), abs=1e-6)
    assert result["pin_fft_dbm"] == pytest.approx(10 * np.log10(2.5), abs=1e-6)
    assert result["pdc_fft_mw_vdd"] == pytest.approx(75.0, rel=1e-6)
    assert result["pdc_fft_mw_vbias"] == pytest.approx(5.0, rel=1e-6)
    assert result["pdc_fft_mw"] == pytest.approx(80.0, rel=1e-6)
    assert result["pae_fft_pct"] == pytest.approx(100 * (40 - 2.5) / 80, abs=1e-6)
    assert result["gain_fft_db"] == pytest.approx(10 * np.log10(16), abs=1e-6)


def test_supplies_in_both_orders(tmp_path):
    time = uniform_time(8)
    columns = bench(time)
    columns["v(vbias)"] = np.full_like(time, 1.0)
    columns["i(vbias)"] = np.full_like(time, -5e-3)
    waves = load(tmp_path, time, columns)
    pairs = [("v(vdd)", "i(vdd)"), ("v(vbias)", "i(vbias)")]
    forward = measure(waves, supplies=pairs)
    backward = measure(waves, supplies=pairs[::-1])
    assert forward["pdc_fft_mw_vdd"] == backward["pdc_fft_mw_vdd"] == pytest.approx(75.0)
    assert forward["pdc_fft_mw_vbias"] == backward["pdc_fft_mw_vbias"] == pytest.approx(5.0)
    assert forward["pdc_fft_mw"] == pytest.approx(backward["pdc_fft_mw"])


def test_delivering_supply_reads_positive(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    assert waveform.column(waves, "i(vdd)").mean() < 0
    assert measure(waves)["pdc_fft_mw"] == pytest.approx(75.0, rel=1e-6)


def test_swapped_supply_sense_is_caught(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    with pytest.raises(waveform.WaveformError, match="supply vdd takes in 75 mW"):
        measure(waves, supply_sense=waveform.AMMETER)


def test_ammeter_sense_reads_the_same_power(tmp_path):
    time = uniform_time(8)
    columns = bench(time)
    columns["i(vdd)"] = -columns["i(vdd)"]
    columns["i(vin)"] = -columns["i(vin)"]
    waves = load(tmp_path, time, columns)
    result = measure(waves, input_sense=waveform.AMMETER, supply_sense=waveform.AMMETER)
    assert result["pdc_fft_mw"] == pytest.approx(75.0, rel=1e-6)
    assert result["pin_fft_dbm"] == pytest.approx(10 * np.log10(2.5), abs=1e-6)
    with pytest.raises(waveform.WaveformError, match="supply vdd takes in"):
        measure(waves, input_sense=waveform.AMMETER)


def test_swapped_input_sense_is_caught(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    with pytest.raises(waveform.WaveformError, match="must be positive"):
        measure(waves, input_sense=waveform.AMMETER)


@pytest.mark.parametrize("bias_mw, passes", [(0.09, True), (0.11, False)])
def test_small_negative_supply_floor(tmp_path, bias_mw, passes):
    time = uniform_time(8)
    columns = bench(time, supply_amps=-100e-3 / 1.2)
    columns["v(vbias)"] = np.full_like(time, 1.0)
    columns["i(vbias)"] = np.full_like(time, bias_mw * 1e-3)
    waves = load(tmp_path, time, columns)
    pairs = [("v(vdd)", "i(vdd)"), ("v(vbias)", "i(vbias)")]
    if passes:
        assert measure(waves, supplies=pairs)["pdc_fft_mw"] == pytest.approx(100 - bias_mw)
    else:
        with pytest.raises(waveform.WaveformError, match="supply vbias takes in"):
            measure(waves, supplies=pairs)


@pytest.mark.parametrize("output, drive, supply, missing", [
    ("v(out)", ("v(rfin)", "i(vin)"), ("v(vdd)", "i(vdd)"), "v\\(out\\)"),
    ("v(rfout)", ("v(rfin)", "i(vsig)"), ("v(vdd)", "i(vdd)"), "i\\(vsig\\)"),
    ("v(rfout)", ("v(rfin)", "i(vin)"), ("v(vdd)", "i(vdd2)"), "i\\(vdd2\\)"),
])
def test_missing_vector_fails(tmp_path, output, drive, supply, missing):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    with pytest.raises(waveform.WaveformError, match=f"no column {missing}"):
        waveform.figures(waves, FREQUENCY, 8, 50, output, drive, [supply])


def test_supply_listed_twice_fails(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    with pytest.raises(waveform.WaveformError, match="listed twice"):
        measure(waves, supplies=[("v(vdd)", "i(vdd)"), ("v(vdd)", "I(VDD)")])


def test_output_without_fundamental_fails(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time, np.full_like(time, 0.3)))
    with pytest.raises(waveform.WaveformError, match="no fundamental"):
        measure(waves)


# ------------------------------------------------------------------------------
# Phasors and reflection
# ------------------------------------------------------------------------------

def cosine(time, amplitude, harmonic=1, phase_deg=0.0):
    return amplitude * np.cos(2 * np.pi * harmonic * FREQUENCY * time + np.radians(phase_deg))


def port(time, **columns):
    return {"time": time, **columns}


@pytest.mark.parametrize("amplitude, phase_deg", [(0.7, 35.0), (1.3, -120.0)])
def test_phasor_of_a_cosine(amplitude, phase_deg):
    time = uniform_time(10)
    waves = port(time, **{"v(a)": cosine(time, amplitude, phase_deg=phase_deg) + 0.4})
    hand = amplitude * np.exp(1j * np.radians(phase_deg))
    assert waveform.phasor(waves, "v(a)", 2 * PERIOD, 8, FREQUENCY) == pytest.approx(hand, abs=1e-6)


def test_phasor_ignores_the_second_harmonic():
    time = uniform_time(10)
    waves = port(time, **{"v(a)": cosine(time, 1.3, phase_deg=-120) + cosine(time, 0.4, 2, 50)})
    hand = 1.3 * np.exp(-1j * np.radians(120))
    assert waveform.phasor(waves, "v(a)", PERIOD, 8, FREQUENCY) == pytest.approx(hand, abs=1e-6)


def test_phasor_phase_is_read_from_start():
    # a quarter period past a whole one advances the phase by 90 degrees
    time = uniform_time(10)
    waves = port(time, **{"v(a)": cosine(time, 0.7, phase_deg=35)})
    hand = 0.7 * np.exp(1j * np.radians(35 + 90))
    result = waveform.phasor(waves, "v(a)", 1.25 * PERIOD, 8, FREQUENCY)
    assert result == pytest.approx(hand, abs=1e-6)


def test_phasor_of_the_sine_helper_lags_by_90_degrees():
    time = uniform_time(8)
    waves = port(time, **{"v(a)": tone(time, 1.0)})
    assert waveform.phasor(waves, "v(a)", 0.0, 8, FREQUENCY) == pytest.approx(-1j, abs=1e-6)


Z_HAND = 30 - 40j


def impedance_waves(time, sense):
    """V of 1 V at 20 degrees into 30 - 40 ohm, the current column in the given sense."""
    volts = 1.0 * np.exp(1j * np.radians(20))
    amps = volts / Z_HAND
    into = cosine(time, abs(amps), phase_deg=np.degrees(np.angle(amps)))
    return port(time, **{"v(port)": cosine(time, 1.0, phase_deg=20) + 0.1,
                         "i(vp)": waveform.SENSES[sense] * into - 2e-3})


@pytest.mark.parametrize("sense", [waveform.SOURCE, waveform.AMMETER])
def test_impedance_in_both_senses(sense):
    time = uniform_time(10)
    waves = impedance_waves(time, sense)
    result = waveform.impedance(waves, "v(port)", "i(vp)", sense, 2 * PERIOD, 8, FREQUENCY)
    assert result == pytest.approx(Z_HAND, abs=1e-6)


def test_ammeter_column_is_the_source_column_negated():
    time = uniform_time(10)
    source = impedance_waves(time, waveform.SOURCE)["i(vp)"] + 2e-3
    ammeter = impedance_waves(time, waveform.AMMETER)["i(vp)"] + 2e-3
    assert np.allclose(ammeter, -source)


def test_swapped_sense_reads_the_negated_impedance():
    time = uniform_time(10)
    waves = impedance_waves(time, waveform.SOURCE)
    result = waveform.impedance(waves, "v(port)", "i(vp)", waveform.AMMETER, 2 * PERIOD, 8,
                                FREQUENCY)
    assert result == pytest.approx(-Z_HAND, abs=1e-6)


@pytest.mark.parametrize("quiet, message", [("v(port)", "v\\(port\\) has no fundamental"),
                                            ("i(vp)", "i\\(vp\\) has no fundamental")])
def test_impedance_without_a_fundamental_fails(quiet, message):
    time = uniform_time(10)
    waves = impedance_waves(time, waveform.SOURCE)
    waves[quiet] = np.full_like(time, 0.2)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.impedance(waves, "v(port)", "i(vp)", waveform.SOURCE, 2 * PERIOD, 8, FREQUENCY)


@pytest.mark.parametrize("change, message", [
    ({"voltage": "v(out)"}, "no column v\\(out\\)"),
    ({"current": "i(vq)"}, "no column i\\(vq\\)"),
    ({"start": 3 * PERIOD}, "outside the file"),
    ({"periods": 0}, "at least 1"),
    ({"periods": 2.5}, "at least 1"),
    ({"sense": "probe"}, "current sense must be source or ammeter, not 'probe'"),
    ({"frequency": 0.0}, "must be positive"),
])
def test_impedance_refusals(change, message):
    time = uniform_time(10)
    arguments = dict(voltage="v(port)", current="i(vp)", sense=waveform.SOURCE,
                     start=2 * PERIOD, periods=8, frequency=FREQUENCY)
    arguments.update(change)
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.impedance(impedance_waves(time, waveform.SOURCE), **arguments)


def test_phasor_refuses_a_coarse_file():
    time = uniform_time(10, PERIOD / 40)
    waves = port(time, **{"v(a)": cosine(time, 1.0)})
    with pytest.raises(waveform.WaveformError, match="longer than"):
        waveform.phasor(waves, "v(a)", 2 * PERIOD, 8, FREQUENCY)


@pytest.mark.parametrize("load, hand", [
    (50.0, 0.0),
    (150.0, 0.5),
    (50 / 3, -0.5),
    (0.0, -1.0),
    (50 - 50j, (-50j) / (100 - 50j)),
])
def test_reflection_by_hand(load, hand):
    assert waveform.reflection(load, 50.0) == pytest.approx(hand, abs=1e-12)


@pytest.mark.parametrize("load", [1e12, 1e12j, -1e12j])
def test_reflection_of_an_open_tends_to_one(load):
    assert waveform.reflection(load, 50) == pytest.approx(1.0, abs=1e-9)


def test_reflection_of_a_reactance_is_whole():
    assert waveform.reflection(50j, 50) == pytest.approx(1j, abs=1e-12)
    assert waveform.reflection(-50j, 50) == pytest.approx(-1j, abs=1e-12)


@pytest.mark.parametrize("reference", [0.0, -1e-9, float("inf"), float("nan"), 50 + 1j])
def test_reflection_refuses_the_reference(reference):
    with pytest.raises(waveform.WaveformError, match="reference"):
        waveform.reflection(40.0, reference)


def test_reflection_takes_the_smallest_reference():
    assert waveform.reflection(0.0, 1e-9) == pytest.approx(-1.0)


@pytest.mark.parametrize("load", [complex(float("inf"), 0), complex(10, float("nan")),
                                  float("nan"), -float("inf")])
def test_reflection_refuses_a_load_not_finite(load):
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.reflection(load, 50.0)


def test_reflection_refuses_minus_the_reference():
    with pytest.raises(waveform.WaveformError, match="minus the reference"):
        waveform.reflection(-50.0, 50.0)


@pytest.mark.parametrize("magnitude, below", [(0.3161, True), (0.3163, False)])
def test_reflection_db_either_side_of_minus_10(magnitude, below):
    assert 10 ** (-10 / 20) == pytest.approx(0.316228, abs=1e-6)
    for gamma in (magnitude, -magnitude, magnitude * np.exp(0.7j)):
        figure = waveform.reflection_db(gamma)
        assert (figure < -10) is below
        assert figure == pytest.approx(-10, abs=0.01)


def test_reflection_db_by_hand():
    assert waveform.reflection_db(0.5j) == pytest.approx(20 * np.log10(0.5))
    assert waveform.reflection_db(-1) == 0.0


@pytest.mark.parametrize("gamma, message", [(0, "no finite figure"), (0j, "no finite figure"),
                                            (complex(float("nan"), 0), "not finite"),
                                            (float("inf"), "not finite")])
def test_reflection_db_refusals(gamma, message):
    with pytest.raises(waveform.WaveformError, match=message):
        waveform.reflection_db(gamma)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

NAMES = ["pout_fft_dbm", "pin_fft_dbm", "pdc_fft_mw", "pae_fft_pct", "gain_fft_db", "h2_fft_dbc"]


def cli(root, path, periods=8, options=()):
    command = [sys.executable, "-m", "spokelay.waveform", str(path), "--frequency", "2.45e9",
               "--periods", str(periods), "--load", "50", "--output", "v(rfout)",
               "--input", "v(rfin)", "i(vin)", "--supply", "v(vdd)", "i(vdd)", *options]
    return subprocess.run(command, cwd=root, capture_output=True, text=True)


def test_cli_prints_every_figure(root, tmp_path):
    time = uniform_time(8)
    result = cli(root, write_waves(tmp_path, time, bench(time)))
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    printed = {name.strip(): float(value) for name, value in printed.items()}
    assert list(printed)[:6] == NAMES
    assert printed["pout_fft_dbm"] == pytest.approx(10.0, abs=1e-4)
    assert printed["pdc_fft_mw"] == pytest.approx(75.0, rel=1e-4)


@pytest.mark.parametrize("case", ["garbled", "missing column", "too many periods", "no file",
                                  "swapped supply sense"])
def test_cli_fails_without_figures(root, tmp_path, case):
    time = uniform_time(8)
    columns = bench(time)
    periods = 8
    options = ["--supply-sense", "ammeter"] if case == "swapped supply sense" else []
    if case == "missing column":
        del columns["i(vin)"]
    if case == "too many periods":
        periods = 9
    path = write_waves(tmp_path, time, columns)
    if case == "garbled":
        path.write_text(path.read_text().replace("e-0", "x-0", 1))
    if case == "no file":
        path = tmp_path / "none.txt"
    result = cli(root, path, periods, options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("waveform: ")


# ------------------------------------------------------------------------------
# ngspice fourier as a second method
# ------------------------------------------------------------------------------

def run_fourier_deck(root, workdir):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    workdir.mkdir()
    shutil.copy(root / "tests/cases/waveform_fourier.sp", workdir / "deck.sp")
    env = spice.prepare(workdir)
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=workdir, env=env,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = re.search(r"Fourier analysis for v\(in\):.*?-----------\n(.*?)\n\s*\n",
                      result.stdout, re.DOTALL)
    assert table, "no fourier table for v(in) in the ngspice output"
    magnitudes = {}
    for line in table.group(1).splitlines():
        fields = line.split()
        magnitudes[int(fields[0])] = float(fields[2])
    return workdir / "waveform_fourier.txt", magnitudes


def test_ngspice_fourier_agrees(root, tmp_path):
    wavefile, magnitudes = run_fourier_deck(root, tmp_path / "run")
    waves = waveform.read_wrdata(wavefile)
    result = waveform.figures(waves, FREQUENCY, 8, 50, "v(in)", ("v(in)", "i(vfund)"),
                              [("v(vdd)", "i(vdd)"), ("v(bias)", "i(vbias)")])

    # against ngspice's fourier over its last period
    pout_ngspice = 10 * np.log10(magnitudes[1] ** 2 / (2 * 50) / 1e-3)
    h2_ngspice = 20 * np.log10(magnitudes[2] / magnitudes[1])
    assert result["pout_fft_dbm"] == pytest.approx(pout_ngspice, abs=0.1)
    assert result["h2_fft_dbc"] == pytest.approx(h2_ngspice, abs=0.1)

    # against the hand figures in the deck
    assert result["pout_fft_dbm"] == pytest.approx(10.0, abs=0.01)
    assert result["h2_fft_dbc"] == pytest.approx(-20.0, abs=0.01)
    # input at the fundamental alone: 1 V peak into 50 ohm, of the 11.35 mW in all
    assert result["pin_fft_dbm"] == pytest.approx(10.0, abs=0.01)
    assert result["pdc_fft_mw_vdd"] == pytest.approx(12.0, rel=1e-3)
    assert result["pdc_fft_mw_vbias"] == pytest.approx(0.6, rel=1e-3)
    assert result["pdc_fft_mw"] == pytest.approx(12.6, rel=1e-3)


# ------------------------------------------------------------------------------
# ngspice hand check of the impedance
# ------------------------------------------------------------------------------
# vsrc's + node is the Thevenin node th, so the current it sends out of th,
# through rsrc and into the load at port, is -i(vsrc): the SOURCE sense.

HAND_DECK = """* impedance hand check: 50 ohm Thevenin source into 100 ohm and 1 pF in series
.param freq    = 2.45g
.param period  = {1/freq}
.param periods = 40

vsrc   th    0    sin(0 0.3557 {freq})
rsrc   th    port 50
rload  port  mid  100
cload  mid   0    1p

.tran {period/200} {periods*period} 0 {period/200}

.control
run
set wr_vecnames
set wr_singlescale
wrdata impedance_hand.txt v(port) i(vsrc)
.endc
.end
"""


def test_ngspice_impedance_by_hand(tmp_path):
    (tmp_path / "deck.sp").write_text(HAND_DECK)
    spice.run("deck.sp", tmp_path, timeout=120)
    waves = waveform.read_wrdata(tmp_path / "impedance_hand.txt")
    start, stop = waveform.last_periods(waves, FREQUENCY, 8)
    assert stop * FREQUENCY == pytest.approx(40, abs=1e-6)

    load = 100 - 1j / (2 * np.pi * FREQUENCY * 1e-12)
    result = waveform.impedance(waves, "v(port)", "i(vsrc)", waveform.SOURCE, start, 8, FREQUENCY)
    assert abs(result) == pytest.approx(abs(load), rel=5e-3)
    assert np.degrees(np.angle(result / load)) == pytest.approx(0, abs=0.5)

    # the port voltage itself: the sin source is a cosine 90 degrees late
    volts = waveform.phasor(waves, "v(port)", start, 8, FREQUENCY)
    hand = 0.3557 * np.exp(-0.5j * np.pi) * load / (load + 50)
    assert abs(volts) == pytest.approx(abs(hand), rel=5e-3)
    assert np.degrees(np.angle(volts / hand)) == pytest.approx(0, abs=0.5)

    # against 50 ohm, by hand (50 - 64.96j) / (150 - 64.96j) = 0.4386 - 0.2431j
    hand = 0.4386 - 0.2431j
    assert waveform.reflection(load, 50) == pytest.approx(hand, abs=1e-4)
    assert waveform.reflection(result, 50) == pytest.approx(hand, abs=0.005)


# ------------------------------------------------------------------------------
# Input power at the fundamental
# ------------------------------------------------------------------------------

def test_harmonics_sent_back_are_not_input(tmp_path):
    time = uniform_time(8)
    columns = bench(time)

    # 2.5 mW at the fundamental, and 0.1 V by 20 mA in phase at twice the carrier
    # going back into the source, which a mean of v x i would subtract
    columns["v(rfin)"] = tone(time, 0.5) + tone(time, 0.1, 2)
    columns["i(vin)"] = -tone(time, 0.02, phase_deg=-60) + tone(time, 0.02, 2)
    waves = load(tmp_path, time, columns)
    start, _ = waveform.last_periods(waves, FREQUENCY, 8)
    mean = waveform.average_power(waves, "v(rfin)", "i(vin)", waveform.SOURCE, start, 8,
                                  FREQUENCY)
    assert mean * 1e3 == pytest.approx(2.5 - 1.0, rel=1e-6)
    assert waveform.fundamental_power(waves, "v(rfin)", "i(vin)", waveform.SOURCE, start, 8,
                                      FREQUENCY) * 1e3 == pytest.approx(2.5, rel=1e-6)
    assert measure(waves)["pin_fft_dbm"] == pytest.approx(10 * np.log10(2.5), abs=1e-6)


def test_fundamental_power_sense_both_ways(tmp_path):
    time = uniform_time(8)
    waves = load(tmp_path, time, bench(time))
    start, _ = waveform.last_periods(waves, FREQUENCY, 8)
    source = waveform.fundamental_power(waves, "v(rfin)", "i(vin)", waveform.SOURCE, start, 8,
                                        FREQUENCY)
    ammeter = waveform.fundamental_power(waves, "v(rfin)", "i(vin)", waveform.AMMETER, start,
                                         8, FREQUENCY)
    assert source * 1e3 == pytest.approx(2.5, rel=1e-6)
    assert ammeter == pytest.approx(-source, rel=1e-9)
    with pytest.raises(waveform.WaveformError, match="current sense"):
        waveform.fundamental_power(waves, "v(rfin)", "i(vin)", "into", start, 8, FREQUENCY)
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.fundamental_power(waves, "v(rfin)", "i(vnone)", waveform.SOURCE, start, 8,
                                   FREQUENCY)


# A 50 ohm source drives 100 ohm at the carrier while a current source puts
# 4 mA at twice the carrier into the port, as a driven stage would. By hand the
# port takes (0.3 x 100 / 150)^2 / 200 = 0.2 mW at the carrier, and the
# harmonic sends (4 mA x 33.3 ohm)^2 / 100 = 0.178 mW back into the source
# resistor, so the mean of v x i reads 0.2 - 0.178 = 0.022 mW.

POWER_DECK = """* input power hand check: 50 ohm source into 100 ohm, harmonic current at the port
.param freq    = 2.45g
.param period  = {1/freq}
.param periods = 40

vsrc   th    0    sin(0 0.3 {freq})
rsrc   th    port 50
rload  port  0    100
iharm  0     port sin(0 4m {2*freq})

.tran {period/200} {periods*period} 0 {period/200}

.control
run
set wr_vecnames
set wr_singlescale
wrdata power_hand.txt v(port) i(vsrc)
.endc
.end
"""


def test_ngspice_input_power_by_hand(tmp_path):
    (tmp_path / "deck.sp").write_text(POWER_DECK)
    spice.run("deck.sp", tmp_path, timeout=120)
    waves = waveform.read_wrdata(tmp_path / "power_hand.txt")
    start, _ = waveform.last_periods(waves, FREQUENCY, 8)
    fundamental = waveform.fundamental_power(waves, "v(port)", "i(vsrc)", waveform.SOURCE,
                                             start, 8, FREQUENCY)
    mean = waveform.average_power(waves, "v(port)", "i(vsrc)", waveform.SOURCE, start, 8,
                                  FREQUENCY)
    harmonic = (4e-3 * 50 * 100 / 150) ** 2 / (2 * 50)
    assert fundamental * 1e3 == pytest.approx(0.2, rel=2e-3)
    assert mean * 1e3 == pytest.approx((0.2e-3 - harmonic) * 1e3, rel=2e-2)
