# ==============================================================================
# test_sizing.py   Sizing relations against hand values, and the CLI
# ==============================================================================

import math
import shutil
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from spokelay import inductor, sizing, spiral
from spokelay.sizing import SizingError

F0 = 2.45e9
W0 = 2 * math.pi * F0       # 1.539380e10 rad/s


def input_impedance(elements, load, w=W0):
    """Impedance at the first element of a low-pass ladder, each element
    ("series", henry) or ("shunt", farad), the load after the last."""
    z = complex(load)
    for kind, value in reversed(elements):
        if kind == "series":
            z = z + 1j * w * value
        else:
            z = 1 / (1 / z + 1j * w * value)
    return z


# ------------------------------------------------------------------------------
# Class E switch stage
# ------------------------------------------------------------------------------
# Studies on Low Voltage and Two Stage CMOS Class E RF Power Amplifier,
# section 2.2.1, equations 4 to 7.

def test_constants_are_the_rounded_exact_forms():
    # (pi^2/4 + 1) pi/2 = 3.46740 x 1.57080 = 5.44658
    # 2 / (1 + pi^2/4) = 2 / 3.46740 = 0.576801
    assert sizing.SHUNT_FACTOR == pytest.approx((math.pi ** 2 / 4 + 1) * math.pi / 2, abs=5e-4)
    assert sizing.POWER_FACTOR == pytest.approx(2 / (1 + math.pi ** 2 / 4), abs=5e-4)


def test_load_resistance_hand_value():
    # R = 0.577 x 1.2^2 / 0.042 = 0.83088 / 0.042 = 19.7829 ohm
    assert sizing.load_resistance(1.2, 0.042) == pytest.approx(19.7829, rel=1e-5)


def test_output_power_hand_value_and_inverse():
    # P = 0.577 x 1.44 / 19.7829 = 0.0420000 W
    assert sizing.output_power(1.2, 19.7829) == pytest.approx(0.042, rel=1e-5)
    for power in (0.001, 0.042, 1.0):
        load = sizing.load_resistance(1.2, power)
        assert sizing.output_power(1.2, load) == pytest.approx(power, rel=1e-12)


def test_shunt_capacitance_hand_value():
    # Cp = 1 / (5.447 x 1.539380e10 x 19.7829) = 1 / 1.658794e12 = 0.602848 pF
    assert sizing.shunt_capacitance(19.7829, F0) == pytest.approx(0.602848e-12, rel=1e-5)


def test_resonator_inductance_hand_value():
    # L0 = 5 x 19.7829 / 1.539380e10 = 6.42559 nH
    assert sizing.resonator_inductance(5, 19.7829, F0) == pytest.approx(6.42559e-9, rel=1e-5)


def test_resonator_capacitance_hand_value():
    # C0 = 0.602848 pF x (5.447 / 5) x (1 + 1.42 / 2.92)
    #    = 0.602848 pF x 1.08940 x 1.48630 = 0.976117 pF
    assert sizing.resonator_capacitance(5, 0.602848e-12) == pytest.approx(0.976117e-12, rel=1e-5)


@pytest.mark.parametrize("q", [2.0799, 2.08])
def test_resonator_capacitance_refuses_q_at_the_pole(q):
    with pytest.raises(SizingError, match="pole"):
        sizing.resonator_capacitance(q, 1e-12)


def test_resonator_capacitance_just_above_the_pole():
    # C0 = 1 pF x (5.447 / 2.0801) x (1 + 1.42 / 0.0001) = 37186 pF
    assert sizing.resonator_capacitance(2.0801, 1e-12) == pytest.approx(37186e-12, rel=1e-4)


# ------------------------------------------------------------------------------
# L match
# ------------------------------------------------------------------------------
# Studies on Low Voltage and Two Stage CMOS Class E RF Power Amplifier,
# section 3.3, equations 12 to 14 and their exact forms.

def test_l_match_hand_value_in_both_orders():
    # 50 ohm to 10 ohm: Q = sqrt(50/10 - 1) = 2
    # L = 2 x 10 / 1.539380e10 = 1.29922 nH, C = 2 / (1.539380e10 x 50) = 2.59845 pF
    down = sizing.l_match(50, 10, F0)
    up = sizing.l_match(10, 50, F0)
    for match in (down, up):
        assert match.q == pytest.approx(2)
        assert match.series_inductance == pytest.approx(1.29922e-9, rel=1e-5)
        assert match.shunt_capacitance == pytest.approx(2.59845e-12, rel=1e-5)
    assert down.shunt_side == "source"
    assert up.shunt_side == "load"


@pytest.mark.parametrize("source, load", [(50, 10), (10, 50), (45, 280), (280, 45), (19.78, 50)])
def test_l_match_input_impedance_is_the_source(source, load):
    match = sizing.l_match(source, load, F0)
    shunt = ("shunt", match.shunt_capacitance)
    series = ("series", match.series_inductance)
    elements = [shunt, series] if match.shunt_side == "source" else [series, shunt]
    z = input_impedance(elements, load)
    assert z.real == pytest.approx(source, rel=1e-9)
    assert z.imag == pytest.approx(0, abs=1e-9 * source)


def test_l_match_swapped_elements_miss_the_source():
    match = sizing.l_match(10, 50, F0)
    wrong = [("shunt", match.shunt_capacitance), ("series", match.series_inductance)]
    assert abs(input_impedance(wrong, 50) - 10) > 1


def test_l_match_refuses_equal_resistances():
    with pytest.raises(SizingError, match="no L section"):
        sizing.l_match(50, 50, F0)
    assert sizing.l_match(50, 50.001, F0).q == pytest.approx(math.sqrt(0.001 / 50), rel=1e-3)


def test_thesis_approximations_hold_when_q_squared_is_large():
    # Rs = 1 ohm, Rp = 10001 ohm: exact Q = 100, sqrt(Rp/Rs) = 100.005,
    # Rs Q^2 = 10000 ohm against Rp = 10001 ohm
    match = sizing.l_match(10001, 1, F0)
    assert match.q == pytest.approx(100)
    assert math.sqrt(10001 / 1) == pytest.approx(match.q, rel=1e-4)
    assert 1 * match.q ** 2 == pytest.approx(10001, rel=1e-4)

    # equation 13: Rp Rs = Ls / C within the same order
    assert 10001 * 1 == pytest.approx(match.series_inductance / match.shunt_capacitance, rel=1e-4)


def test_thesis_approximations_fail_at_low_q():
    # Rp / Rs = 2: exact Q = 1, sqrt(Rp/Rs) = 1.414
    match = sizing.l_match(2, 1, F0)
    assert match.q == pytest.approx(1)
    assert math.sqrt(2) / match.q > 1.4


# ------------------------------------------------------------------------------
# Pi match
# ------------------------------------------------------------------------------

def test_pi_match_hand_value_in_both_orders():
    # 20 ohm to 50 ohm, Q 2: Rv = 50 / 5 = 10 ohm, Q low = sqrt(20/10 - 1) = 1
    # C at 50 ohm = 2 / (1.539380e10 x 50) = 2.59845 pF
    # C at 20 ohm = 1 / (1.539380e10 x 20) = 3.24806 pF
    # L = (2 + 1) x 10 / 1.539380e10 = 1.94884 nH
    up = sizing.pi_match(20, 50, 2, F0)
    down = sizing.pi_match(50, 20, 2, F0)
    for match in (up, down):
        assert match.virtual_resistance == pytest.approx(10)
        assert match.series_inductance == pytest.approx(1.94884e-9, rel=1e-5)
    assert up.source_capacitance == pytest.approx(3.24806e-12, rel=1e-5)
    assert up.load_capacitance == pytest.approx(2.59845e-12, rel=1e-5)
    assert down.source_capacitance == pytest.approx(2.59845e-12, rel=1e-5)
    assert down.load_capacitance == pytest.approx(3.24806e-12, rel=1e-5)


@pytest.mark.parametrize("source, load, q", [(20, 50, 2), (50, 20, 2), (19.78, 50, 5), (50, 5, 3.01)])
def test_pi_match_input_impedance_is_the_source(source, load, q):
    match = sizing.pi_match(source, load, q, F0)
    elements = [("shunt", match.source_capacitance), ("series", match.series_inductance),
                ("shunt", match.load_capacitance)]
    z = input_impedance(elements, load)
    assert z.real == pytest.approx(source, rel=1e-9)
    assert z.imag == pytest.approx(0, abs=1e-9 * source)


@pytest.mark.parametrize("source, load", [(20, 50), (50, 20)])
def test_pi_match_refuses_q_at_or_below_the_ratio(source, load):
    # floor sqrt(50/20 - 1) = 1.224745
    for q in (1.2247, math.sqrt(1.5)):
        with pytest.raises(SizingError, match="too low"):
            sizing.pi_match(source, load, q, F0)
    assert sizing.pi_match(source, load, 1.2248, F0).virtual_resistance < 20


def test_resonating_inductance_hand_value():
    # L = 1 / (1.539380e10^2 x 3 pF) = 1 / (2.369692e20 x 3e-12) = 1.40665 nH
    inductance = sizing.resonating_inductance(3e-12, F0)
    assert inductance == pytest.approx(1.40665e-9, rel=1e-5)
    assert W0 ** 2 * inductance * 3e-12 == pytest.approx(1)


# ------------------------------------------------------------------------------
# Interstage, preamplifier drain to switch gate
# ------------------------------------------------------------------------------
# Shunt spiral Lp at the drain, series Cs to the gate, trap Lt Ct from the
# gate to VSS at the second harmonic. Hand values at 2.45 GHz for the
# figures of the sizing input: Cg 2.55 pF, Lt 2 nH, k 0.68, Cpd 0.1 pF.

CG_GATE = 2.55e-12
LT = 2e-9
K = 0.68
CPD = 0.1e-12

# Ct = 1 / ((2 x 1.539380e10)^2 x 2 nH) = 1 / (9.478766e20 x 2e-9) = 0.527495 pF
CT = 1 / ((2 * W0) ** 2 * LT)
# Ct_eff = Ct / (1 - w0^2 Lt Ct) = Ct / (1 - 1/4) = 0.703326 pF
CT_EFF = CT / (1 - W0 ** 2 * LT * CT)
# CG = 2.55 + 0.703326 = 3.253326 pF
CG_SIDE = CG_GATE + CT_EFF
# Cs = 0.68 x 3.253326 / 0.32 = 6.913318 pF
CS = K * CG_SIDE / (1 - K)
# Lp = 1 / (w0^2 (Cs CG / (Cs + CG) + Cpd)) = 1 / (2.369691e20 x 2.312262e-12) = 1.825030 nH
LP = 1 / (W0 ** 2 * (CS * CG_SIDE / (CS + CG_SIDE) + CPD))


def test_interstage_closed_forms_are_the_hand_figures():
    assert CT == pytest.approx(0.527495e-12, rel=1e-5)
    assert CT_EFF == pytest.approx(0.703326e-12, rel=1e-5)
    assert CG_SIDE == pytest.approx(3.253326e-12, rel=1e-5)
    assert CS == pytest.approx(6.913318e-12, rel=1e-5)
    assert LP == pytest.approx(1.825030e-9, rel=1e-5)


def test_trap_capacitance_hand_value():
    trap = sizing.trap_capacitance(LT, F0)
    assert trap == pytest.approx(CT, rel=1e-6)
    # the trap resonates at the second harmonic
    assert (2 * W0) ** 2 * LT * trap == pytest.approx(1, rel=1e-12)


def test_trap_effective_capacitance_hand_value_is_four_thirds():
    effective = sizing.trap_effective_capacitance(CT, LT, F0)
    assert effective == pytest.approx(CT_EFF, rel=1e-6)
    assert effective == pytest.approx(4 / 3 * sizing.trap_capacitance(LT, F0), rel=1e-12)


def test_trap_effective_capacitance_is_the_series_trap_at_the_fundamental():
    # 1 / (j w0 Ct_eff) = j w0 Lt + 1 / (j w0 Ct)
    effective = sizing.trap_effective_capacitance(CT, LT, F0)
    z_trap = 1j * W0 * LT + 1 / (1j * W0 * CT)
    assert 1 / (1j * W0 * effective) == pytest.approx(z_trap, rel=1e-9)


def test_trap_at_or_below_the_fundamental_fails():
    at_fundamental = 1 / (W0 ** 2 * LT)
    with pytest.raises(SizingError, match="at or below the fundamental"):
        sizing.trap_effective_capacitance(at_fundamental, LT, F0)
    with pytest.raises(SizingError, match="at or below the fundamental"):
        sizing.trap_effective_capacitance(at_fundamental * 1.0001, LT, F0)
    assert sizing.trap_effective_capacitance(at_fundamental * 0.9999, LT, F0) > 1e-9


def test_gate_side_capacitance_hand_value():
    assert sizing.gate_side_capacitance(CG_GATE, CT_EFF) == pytest.approx(CG_SIDE, rel=1e-6)


def test_amplitude_fraction_hand_value():
    assert sizing.amplitude_fraction(0.68, 1.0) == pytest.approx(K, rel=1e-6)
    assert sizing.amplitude_fraction(0.34, 0.5) == pytest.approx(K, rel=1e-6)


def test_coupling_capacitance_hand_value_and_divider():
    coupling = sizing.coupling_capacitance(CG_SIDE, K)
    assert coupling == pytest.approx(CS, rel=1e-6)
    # the divider Cs / (Cs + CG) returns k
    assert coupling / (coupling + CG_SIDE) == pytest.approx(K, rel=1e-12)


def test_drain_inductance_hand_value_and_resonance():
    inductance = sizing.drain_inductance(CS, CG_SIDE, CPD, F0)
    assert inductance == pytest.approx(LP, rel=1e-6)
    series = CS * CG_SIDE / (CS + CG_SIDE)
    assert W0 ** 2 * inductance * (series + CPD) == pytest.approx(1, rel=1e-12)


@pytest.mark.parametrize("fraction", [0.0, 1.0, 1.0001, -0.0001])
def test_coupling_refuses_fraction_at_or_past_zero_and_one(fraction):
    with pytest.raises(SizingError, match="strictly between 0 and 1"):
        sizing.coupling_capacitance(CG_SIDE, fraction)


@pytest.mark.parametrize("gate", [1.0, 1.0001])
def test_amplitude_fraction_refuses_gate_at_or_above_the_drain(gate):
    with pytest.raises(SizingError, match="strictly between 0 and 1"):
        sizing.amplitude_fraction(gate, 1.0)


@pytest.mark.parametrize("gate", [0.0, -0.0001])
def test_amplitude_fraction_refuses_gate_at_or_below_zero(gate):
    with pytest.raises(SizingError, match="gate_amplitude must be positive"):
        sizing.amplitude_fraction(gate, 1.0)


def test_load_line_hand_value():
    # 1.0 V peak at the drain delivering 2.9 mW: 1 / 5.8e-3 = 172.41 ohm
    assert sizing.load_line(1.0, 2.9e-3) == pytest.approx(172.4138, rel=1e-6)
    assert sizing.load_line(1.0, 2.91e-3) < sizing.load_line(1.0, 2.89e-3)


@pytest.mark.parametrize("amplitude, power", [(0.0, 2.9e-3), (1.0, 0.0), (1.0, -1e-6)])
def test_load_line_refuses_non_positive_inputs(amplitude, power):
    with pytest.raises(SizingError):
        sizing.load_line(amplitude, power)


def test_coupling_grows_with_the_gate_amplitude():
    # Cs = k CG / (1 - k) rises with k: 0.69 gives more, 0.67 less, than 0.68
    middle = sizing.coupling_capacitance(CG_SIDE, sizing.amplitude_fraction(0.68, 1.0))
    larger = sizing.coupling_capacitance(CG_SIDE, sizing.amplitude_fraction(0.69, 1.0))
    smaller = sizing.coupling_capacitance(CG_SIDE, sizing.amplitude_fraction(0.67, 1.0))
    assert larger > middle
    assert smaller < middle


# ------------------------------------------------------------------------------
# Cascode divider
# ------------------------------------------------------------------------------
# A 2.4 GHz CMOS PA Using Capacitive Cross-Coupling, self-biased cascode
# slide: vg = Cgd / (Cbypass + Cgd) vd.

def test_bypass_hand_values_at_both_cgd():
    # 1500 um at 0.83 fF/um: Cgd = 1.245 pF, Cbypass = 1.245 x 0.9 / 0.1 = 11.205 pF
    # 1500 um at 0.21 fF/um: Cgd = 0.315 pF, Cbypass = 0.315 x 9 = 2.835 pF
    conducting = sizing.bypass_capacitance(1.245e-12, 0.1)
    peak = sizing.bypass_capacitance(0.315e-12, 0.1)
    assert conducting == pytest.approx(11.205e-12, rel=1e-9)
    assert peak == pytest.approx(2.835e-12, rel=1e-9)
    assert conducting / peak == pytest.approx(0.83 / 0.21)


@pytest.mark.parametrize("alpha", [1e-6, 0.1, 0.5, 0.999999])
def test_bypass_returns_the_swing_fraction(alpha):
    bypass = sizing.bypass_capacitance(1e-12, alpha)
    assert sizing.divider_fraction(1e-12, bypass) == pytest.approx(alpha, rel=1e-9)


@pytest.mark.parametrize("alpha", [-1e-9, 0.0, 1.0, 1.000001])
def test_bypass_refuses_alpha_outside_zero_to_one(alpha):
    with pytest.raises(SizingError, match="alpha"):
        sizing.bypass_capacitance(1e-12, alpha)


# ------------------------------------------------------------------------------
# Transformer example
# ------------------------------------------------------------------------------
# A 2.4 GHz CMOS PA Using Capacitive Cross-Coupling, transformer slide.

def test_transformer_example_of_the_slide():
    # (2 x 3.3 / sqrt 2)^2 / (2 x 50 / 2^2) = 21.78 / 25 = 0.8712 W
    # 10 log10(871.2 mW / 1 mW) = 29.40 dBm
    power = sizing.transformer_power(3.3, 50, 2)
    assert power == pytest.approx(0.8712, rel=1e-9)
    assert sizing.dbm(power) == pytest.approx(29.40, abs=0.005)

    # the same form reduces to VDD^2 n^2 / Z
    assert power == pytest.approx(3.3 ** 2 * 2 ** 2 / 50)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

VALID = [
    (sizing.angular,               {"frequency": F0}),
    (sizing.dbm,                   {"power": 0.025}),
    (sizing.shunt_capacitance,     {"load": 20.0, "frequency": F0}),
    (sizing.output_power,          {"supply": 1.2, "load": 20.0}),
    (sizing.load_resistance,       {"supply": 1.2, "power": 0.042}),
    (sizing.resonator_inductance,  {"q": 5.0, "load": 20.0, "frequency": F0}),
    (sizing.resonator_capacitance, {"q": 5.0, "shunt": 0.6e-12}),
    (sizing.l_match,               {"source": 45.0, "load": 280.0, "frequency": F0}),
    (sizing.pi_match,              {"source": 20.0, "load": 50.0, "q": 2.0, "frequency": F0}),
    (sizing.resonating_inductance, {"capacitance": 3e-12, "frequency": F0}),
    (sizing.trap_capacitance,      {"inductance": 2e-9, "frequency": F0}),
    (sizing.trap_effective_capacitance,
                                   {"capacitance": 0.5e-12, "inductance": 2e-9, "frequency": F0}),
    (sizing.gate_side_capacitance, {"gate": 2.55e-12, "trap_effective": 0.7e-12}),
    (sizing.amplitude_fraction,    {"gate_amplitude": 0.68, "drain_amplitude": 1.0}),
    (sizing.coupling_capacitance,  {"gate_side": 3.25e-12, "fraction": 0.68}),
    (sizing.drain_inductance,      {"coupling": 6.9e-12, "gate_side": 3.25e-12, "drain": 0.1e-12,
                                    "frequency": F0}),
    (sizing.divider_fraction,      {"cgd": 1e-12, "bypass": 9e-12}),
    (sizing.bypass_capacitance,    {"cgd": 1e-12, "alpha": 0.1}),
    (sizing.transformer_power,     {"supply": 3.3, "load": 50.0, "turns": 2.0}),
]

CASES = [(function, arguments, name)
         for function, arguments in VALID for name in arguments]

BAD = [0.0, -1e-300, -1.0, math.inf, -math.inf, math.nan, "1.0", True, None]


@pytest.mark.parametrize("function, arguments", VALID, ids=[f.__name__ for f, _ in VALID])
def test_valid_arguments_are_accepted(function, arguments):
    function(**arguments)


@pytest.mark.parametrize("function, arguments, name", CASES,
                         ids=[f"{f.__name__}-{n}" for f, _, n in CASES])
@pytest.mark.parametrize("value", BAD, ids=repr)
def test_bad_argument_is_refused(function, arguments, name, value):
    with pytest.raises(SizingError, match=rf"^{name} must"):
        function(**{**arguments, name: value})


# ------------------------------------------------------------------------------
# Sizing table and CLI
# ------------------------------------------------------------------------------

def run_cli(root, source, output):
    return subprocess.run([sys.executable, "-m", "spokelay.sizing", str(source), str(output)],
                          cwd=root, capture_output=True, text=True, timeout=60)


def design_copy(root, tmp_path, drop=None, replace=None):
    """Copy of the sizing input and switch sizes, less one line or with one changed."""
    lines = (root / "design/classe_pa/sizing.toml").read_text().splitlines()
    if drop:
        table, key = drop
        current = None
        kept = []
        for line in lines:
            if line.startswith("["):
                current = line.strip("[]")
            if not (current == table and line.split("=")[0].strip() == key):
                kept.append(line)
        assert len(kept) == len(lines) - 1
        lines = kept
    if replace:
        old, new = replace
        assert sum(old in line for line in lines) == 1
        lines = [line.replace(old, new) for line in lines]
    (tmp_path / "sizing.toml").write_text("\n".join(lines) + "\n")
    shutil.copy(root / "design/classe_pa/switch.toml", tmp_path / "switch.toml")
    return tmp_path / "sizing.toml"


def test_committed_table_equals_a_fresh_run(root, tmp_path):
    result = run_cli(root, "design/classe_pa/sizing.toml", tmp_path / "sizing/sizing_table.toml")
    assert result.returncode == 0, result.stderr
    fresh = (tmp_path / "sizing/sizing_table.toml").read_bytes()
    assert fresh == (root / "design/classe_pa/sizing_table.toml").read_bytes()
    assert fresh.startswith(b"# generated by python -m spokelay.sizing "
                            b"design/classe_pa/sizing.toml, do not edit\n")


def test_table_holds_the_hand_values(root):
    table = tomllib.loads((root / "design/classe_pa/sizing_table.toml").read_text())
    # load 19.7829 ohm, Cp 0.602848 pF, L0 6.42559 nH, C0 0.976117 pF
    assert table["class_e"]["load_ohm"] == pytest.approx(19.7829, rel=1e-5)
    assert table["class_e"]["shunt_capacitance_pf"] == pytest.approx(0.602848, rel=1e-5)
    assert table["class_e"]["power_check_mw"] == pytest.approx(42, rel=1e-5)
    assert table["series_resonator"]["inductance_nh"] == pytest.approx(6.42559, rel=1e-5)
    assert table["series_resonator"]["capacitance_pf"] == pytest.approx(0.976117, rel=1e-5)

    # interstage: Ct 0.527495 pF, Ct_eff 0.703326 pF, CG 3.25333 pF, Cs 6.91332 pF,
    # Lp 1.82503 nH; 1.5 mm of cascode
    stage = table["interstage"]
    assert stage["gate_capacitance_pf"] == pytest.approx(2.55)
    assert stage["trap_capacitance_pf"] == pytest.approx(CT * 1e12, rel=1e-5)
    assert stage["trap_effective_pf"] == pytest.approx(CT_EFF * 1e12, rel=1e-5)
    assert stage["gate_side_pf"] == pytest.approx(CG_SIDE * 1e12, rel=1e-5)
    assert stage["divider_fraction"] == pytest.approx(0.68)
    assert stage["coupling_pf"] == pytest.approx(CS * 1e12, rel=1e-5)
    assert stage["drain_inductance_nh"] == pytest.approx(LP * 1e9, rel=1e-5)
    assert table["cascode_divider"]["width_um"] == pytest.approx(1500)
    assert table["cascode_divider"]["bypass_conducting_pf"] == pytest.approx(11.205)
    assert table["cascode_divider"]["bypass_peak_pf"] == pytest.approx(2.835)
    assert table["transformer_example"]["power_w"] == pytest.approx(0.8712)


def test_table_output_match_meets_the_load(root):
    table = tomllib.loads((root / "design/classe_pa/sizing_table.toml").read_text())
    match = table["output_match"]
    elements = [("shunt", match["input_capacitance_pf"] * 1e-12),
                ("series", match["series_inductance_nh"] * 1e-9),
                ("shunt", match["output_capacitance_pf"] * 1e-12)]
    z = input_impedance(elements, match["load_ohm"])
    assert z.real == pytest.approx(table["class_e"]["load_ohm"], rel=1e-4)
    assert abs(z.imag) < 1e-3


def test_table_interstage_divides_and_resonates(root):
    stage = tomllib.loads((root / "design/classe_pa/sizing_table.toml").read_text())["interstage"]
    pf = 1e-12

    # the trap shorts the second harmonic, and at the fundamental the gate
    # with the trap across it is the gate-side capacitance
    lt, ct = stage["trap_inductance_nh"] * 1e-9, stage["trap_capacitance_pf"] * pf
    assert (2 * W0) ** 2 * lt * ct == pytest.approx(1, rel=1e-5)
    y_gate = 1j * W0 * stage["gate_capacitance_pf"] * pf + 1 / (1j * W0 * lt + 1 / (1j * W0 * ct))
    assert y_gate.imag / W0 == pytest.approx(stage["gate_side_pf"] * pf, rel=1e-5)

    # the drain amplitude divides down to the gate through Cs
    y_cs = 1j * W0 * stage["coupling_pf"] * pf
    assert abs(y_cs / (y_cs + y_gate)) == pytest.approx(stage["divider_fraction"], rel=1e-5)

    # Lp resonates the drain node: no reactance left at PD
    y_drain = (1 / (1j * W0 * stage["drain_inductance_nh"] * 1e-9)
               + 1j * W0 * stage["drain_capacitance_pf"] * pf + 1 / (1 / y_cs + 1 / y_gate))
    assert abs(y_drain) < 1e-5 * W0 * stage["coupling_pf"] * pf


def test_missing_input_fails(root, tmp_path):
    result = run_cli(root, tmp_path / "none.toml", tmp_path / "out.toml")
    assert result.returncode != 0
    assert "sizing input is missing" in result.stderr
    assert not (tmp_path / "out.toml").exists()


def test_garbled_input_fails(root, tmp_path):
    source = design_copy(root, tmp_path, replace=("supply_v       = 1.2", "supply_v       = 1.2.0"))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "not valid TOML" in result.stderr
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("table, key", [("class_e", "drain_power_mw"),
                                        ("output_match", "load_ohm"),
                                        ("interstage", "gate_capacitance_pf"),
                                        ("interstage", "gate_amplitude_v"),
                                        ("interstage", "drain_amplitude_v"),
                                        ("interstage", "trap_inductance_nh"),
                                        ("interstage", "drain_capacitance_pf"),
                                        ("cascode_divider", "cgd_peak_ff_per_um"),
                                        ("transformer_example", "turns_ratio")])
def test_missing_key_fails(root, tmp_path, table, key):
    source = design_copy(root, tmp_path, drop=(table, key))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert f"[{table}] has no '{key}'" in result.stderr
    assert not (tmp_path / "out.toml").exists()


def test_missing_switch_sizes_fail(root, tmp_path):
    source = design_copy(root, tmp_path)
    (tmp_path / "switch.toml").unlink()
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "switch sizes file is missing" in result.stderr


def test_text_for_a_number_fails(root, tmp_path):
    source = design_copy(root, tmp_path, replace=("loaded_q       = 5.0", 'loaded_q       = "5"'))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "is not a number" in result.stderr


def test_resonator_q_at_the_pole_fails(root, tmp_path):
    source = design_copy(root, tmp_path, replace=("loaded_q       = 5.0", "loaded_q       = 2.08"))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "pole" in result.stderr


@pytest.mark.parametrize("gate", [1.0, 1.0001])
def test_gate_amplitude_at_or_above_the_drain_fails(root, gate):
    data = sizing.read_input(root / "design/classe_pa/sizing.toml")
    data["interstage"]["gate_amplitude_v"] = gate
    with pytest.raises(SizingError, match="strictly between 0 and 1"):
        sizing.size(data)


@pytest.mark.parametrize("gate", [0.0, -0.0001])
def test_gate_amplitude_at_or_below_zero_fails(root, gate):
    data = sizing.read_input(root / "design/classe_pa/sizing.toml")
    data["interstage"]["gate_amplitude_v"] = gate
    with pytest.raises(SizingError, match="gate_amplitude must be positive"):
        sizing.size(data)


@pytest.mark.parametrize("key", ["gate_capacitance_pf", "drain_capacitance_pf"])
@pytest.mark.parametrize("value", [0.0, -0.1])
def test_non_positive_interstage_capacitance_fails(root, tmp_path, key, value):
    line = next(line for line in (root / "design/classe_pa/sizing.toml").read_text().splitlines()
                if line.split("=")[0].strip() == key)
    old = line.split("#")[0].rstrip()
    source = design_copy(root, tmp_path, replace=(old, f"{key} = {value}"))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert f"{key} must be positive" in result.stderr
    assert not (tmp_path / "out.toml").exists()


def test_trap_inductance_of_zero_fails(root):
    data = sizing.read_input(root / "design/classe_pa/sizing.toml")
    data["interstage"]["trap_inductance_nh"] = 0.0
    with pytest.raises(SizingError, match="trap_inductance_nh must be positive"):
        sizing.size(data)


def test_coupling_follows_the_gate_amplitude_in_the_table(root):
    data = sizing.read_input(root / "design/classe_pa/sizing.toml")
    middle = sizing.size(data)["interstage"]
    data["interstage"]["gate_amplitude_v"] = 0.70
    larger = sizing.size(data)["interstage"]
    data["interstage"]["gate_amplitude_v"] = 0.66
    smaller = sizing.size(data)["interstage"]
    assert larger["coupling_pf"] > middle["coupling_pf"] > smaller["coupling_pf"]
    # the gate side does not depend on the amplitudes
    assert larger["gate_side_pf"] == middle["gate_side_pf"] == smaller["gate_side_pf"]


# ------------------------------------------------------------------------------
# Accepted operating point
# ------------------------------------------------------------------------------

POINT_KEYS = {"switch_width_um": "w_sw", "lv_cascode_width_um": "w_mid",
              "hv_cascode_width_um": "w_cas", "gate_bias_v": "vg_bias",
              "gate_amplitude_v": "vg_amp", "hv_gate_v": "v_gc", "lv_gate_v": "v_gm",
              "feed_track_um": "w_feed", "series_track_um": "w_l0"}
POINT_SCALED = {"feed_nh": ("l_feed", 1e9), "series_nh": ("l0", 1e9),
                "shunt_pf": ("c_shunt", 1e12), "mid_pf": ("c_mid", 1e12),
                "series_c_pf": ("c0", 1e12), "output_pf": ("c_out", 1e12),
                "hv_bypass_pf": ("c_b", 1e12), "lv_bypass_pf": ("c_bm", 1e12)}


def test_input_carries_the_accepted_point(root):
    sizes = tomllib.loads((root / "design/classe_pa/sizing.toml").read_text())["operating_point"]
    point = tomllib.loads((root / "benches/study/output_stage/points/attempt4_search.toml")
                          .read_text())["point"]
    for key, name in POINT_KEYS.items():
        assert sizes[key] == pytest.approx(point[name], rel=1e-5), key
    for key, (name, scale) in POINT_SCALED.items():
        assert sizes[key] == pytest.approx(point[name] * scale, rel=1e-5), key


def test_table_spirals_are_drawable_and_hold_their_inductance(root):
    table = tomllib.loads((root / "design/classe_pa/sizing_table.toml").read_text())
    point = table["operating_point"]
    for name in ("feed", "series"):
        width, space = point[f"{name}_track_um"], point[f"{name}_space_um"]
        inner, turns = point[f"{name}_inner_um"], point[f"{name}_turns"]
        layout = db.Layout()
        layout.dbu = 0.001
        spiral.draw(layout, spiral.SpiralSpec(width, space, inner, turns,
                                              current_ma=point.get(f"{name}_current_ma", 0.0)))
        assert inductor.current_sheet(turns, inner, width, space) == \
            pytest.approx(point[f"{name}_nh"] * 1e-9, rel=1e-3)
    assert point["switch_fingers"] * point["finger_width_um"] == point["switch_width_um"]


def test_width_of_part_fingers_fails(root, tmp_path):
    source = design_copy(root, tmp_path, replace=("switch_width_um     = 1590.0",
                                                  "switch_width_um     = 1592.6"))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "is not whole 5.0 um fingers" in result.stderr


def test_spiral_out_of_reach_fails(root, tmp_path):
    source = design_copy(root, tmp_path, replace=("feed_track_um       = 25.5",
                                                  "feed_track_um       = 2.0"))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "feed spiral" in result.stderr


def test_missing_point_key_fails(root, tmp_path):
    source = design_copy(root, tmp_path, drop=("operating_point", "drain_rms_ma"))
    result = run_cli(root, source, tmp_path / "out.toml")
    assert result.returncode != 0
    assert "[operating_point] has no 'drain_rms_ma'" in result.stderr
