# ==============================================================================
# test_pelgrom.py   Pelgrom mismatch and the lv gate's hand sigma
# ==============================================================================

import math
import re
import shutil

import pytest

from spokelay import kit, pelgrom, resistance, stage

MODELS_DIR = "libs.tech/ngspice/models"
THERMAL_27 = 1.380649e-23 * 300.15 / 1.602176634e-19

BANDGAP = ({f"XM{number}" for number in range(20, 30)} | {"XQ1", "XR3", "XR4", "XR5", "XR6"}
           | {f"XQ2{letter}" for letter in "ABCDEFGH"})
BANDGAP_TERMS = ("bandgap_pair", "mirror_ratio", "mirror_output")
POWER = {"w": 1, "l": 1, "a": 2, "p": 1}


@pytest.fixture
def kit_copy(tmp_path):
    source = kit.pdk_root() / MODELS_DIR
    for name in pelgrom.KIT_FILES.values():
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


def scaled(netlist, out, factor):
    """Copy of netlist with every bandgap device scaled by factor in w and l."""
    def resize(match):
        value = resistance.spice_number(match.group(2), netlist) * factor ** POWER[match.group(1)]
        return f"{match.group(1)}={value:.6g}"

    lines = []
    for line in netlist.read_text().splitlines():
        if line.split() and line.split()[0] in BANDGAP:
            line = re.sub(r"\b([wlap])=(\S+)", resize, line)
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return out


# ------------------------------------------------------------------------------
# Kit parameters and Pelgrom's law
# ------------------------------------------------------------------------------

def test_kit_parameters_and_sigma_vt_by_hand():
    params = pelgrom.kit_parameters()
    assert set(params) == set(pelgrom.MODELS)
    assert params["sg13_lv_nmos"] == {"vt": 0.0039, "beta": 0.005}
    assert params["sg13_hv_pmos"] == {"vt": 0.0045, "beta": 0.004}
    assert pelgrom.sigma_vt(params, "sg13_lv_nmos", 4.0, 1.0) == pytest.approx(1.95e-3)
    assert pelgrom.sigma_beta(params, "sg13_lv_nmos", 4.0, 1.0) == pytest.approx(2.5e-3)


def test_kit_copy_reads_like_the_kit(kit_copy):
    assert pelgrom.kit_parameters(kit_copy) == pelgrom.kit_parameters()


def test_garbled_kit_value_fails(kit_copy):
    path = kit_copy / pelgrom.KIT_FILES["lv"]
    path.write_text(path.read_text().replace("= 0.0039", "= 0.0O39"))
    with pytest.raises(pelgrom.MismatchError, match="sg13g2_lv_nmos_delvto_mm.*not a number"):
        pelgrom.kit_parameters(kit_copy)


def test_kit_parameter_missing_fails(kit_copy):
    path = kit_copy / pelgrom.KIT_FILES["hv"]
    text = path.read_text()
    path.write_text("\n".join(line for line in text.splitlines()
                              if "sg13g2_hv_pmos_factuo_mm" not in line) + "\n")
    with pytest.raises(pelgrom.MismatchError, match="sg13g2_hv_pmos_factuo_mm is defined 0"):
        pelgrom.kit_parameters(kit_copy)


def test_missing_model_directory_fails(tmp_path):
    with pytest.raises(pelgrom.MismatchError, match="model directory is missing"):
        pelgrom.kit_parameters(tmp_path / "none")


@pytest.mark.parametrize("input, load", [
    (("sg13_lv_nmos", 8.0, 2.0), ("sg13_lv_pmos", 4.0, 2.0)),
    (("sg13_lv_pmos", 4.0, 1.0), ("sg13_lv_nmos", 8.0, 4.0)),
])
@pytest.mark.parametrize("half", ["input", "load"])
def test_pair_offset_grows_when_a_half_shrinks(input, load, half):
    params = pelgrom.kit_parameters()
    base = pelgrom.pair_offset(params, input, load, 20.0, 8.0)
    model, w_um, l_um = input if half == "input" else load
    smaller = (model, w_um / 2, l_um)
    if half == "input":
        shrunk = pelgrom.pair_offset(params, smaller, load, 20.0, 8.0)
    else:
        shrunk = pelgrom.pair_offset(params, input, smaller, 20.0, 8.0)
    assert shrunk > base * 1.01


# ------------------------------------------------------------------------------
# gm/Id
# ------------------------------------------------------------------------------

def test_gm_over_id_inside_the_weak_inversion_bound(tmp_path):
    ratio = pelgrom.gm_over_id("sg13_lv_nmos", 8.0, 2.0, 5e-6, workdir=tmp_path)
    assert 5.0 < ratio < 1 / (1.0 * THERMAL_27)


# ------------------------------------------------------------------------------
# lv gate
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist():
    assert stage.GENERATORS.is_file(), "make build/netlist/gate_generators.spice"
    return stage.GENERATORS


@pytest.fixture(scope="module")
def nominal(netlist, tmp_path_factory):
    return pelgrom.lv_gate(netlist, "tt", 0.75, workdir=tmp_path_factory.mktemp("nominal"))


def test_lv_gate_without_m22_fails(netlist, tmp_path):
    copy = tmp_path / "no_m22.spice"
    copy.write_text("\n".join(line for line in netlist.read_text().splitlines()
                              if not line.startswith("XM22 ")) + "\n")
    with pytest.raises(pelgrom.MismatchError, match="M22 missing"):
        pelgrom.lv_gate(copy, "tt", 0.75, workdir=tmp_path)


def test_lv_gate_total_is_the_root_sum(nominal):
    parts = [part["v"] for part in nominal["contributions"].values()]
    assert nominal["total"]["v"] == pytest.approx(math.sqrt(sum(value ** 2 for value in parts)))
    assert nominal["level_v"] == pytest.approx(nominal["gain"] * nominal["vref_v"])
    assert nominal["gain"] == pytest.approx((122.6 + 4 + 60) / 60, rel=1e-3)


@pytest.mark.parametrize("factor, expected", [(2.0, 0.5), (0.5, 2.0)])
def test_bandgap_area_scales_its_sigma(netlist, nominal, tmp_path, factor, expected):
    """Four times the area halves the pair and mirror terms, a quarter doubles
    them; the regulator is left alone."""
    copy = scaled(netlist, tmp_path / "scaled.spice", factor)
    result = pelgrom.lv_gate(copy, "tt", 0.75, workdir=tmp_path)
    for name in BANDGAP_TERMS:
        ratio = result["contributions"][name]["v"] / nominal["contributions"][name]["v"]
        assert ratio == pytest.approx(expected, rel=0.1), name
    assert result["contributions"]["regulator_pair"]["v"] == pytest.approx(
        nominal["contributions"]["regulator_pair"]["v"], rel=1e-3)
