# ==============================================================================
# test_stage.py   Corners, point and decks of the output stage
# ==============================================================================

import re

import pytest

from spokelay import spice, stage


def test_unknown_corner_fails():
    with pytest.raises(stage.StageError, match="no corner or crossing named nokit"):
        stage.corner_values("nokit")


def test_corners_and_crossings_are_apart():
    assert not set(stage.CORNERS) & set(stage.CROSSINGS)
    assert stage.corner_values("fast_cold_high")["vdd"] == 1.26


@pytest.mark.parametrize("level, inside", [(2.6999, False), (2.7, True), (3.0, True),
                                           (3.0001, False)])
def test_window_edges(level, inside):
    assert stage.in_window(level, stage.HV_WINDOW) is inside


def test_point_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(stage.StageError, match="missing"):
        stage.read_point(tmp_path / "none.toml")
    path = tmp_path / "point.toml"
    path.write_text("[other]\nw_sw = 1\n")
    with pytest.raises(stage.StageError, match=r"\[point\]"):
        stage.read_point(path)


def test_point_round_trip(tmp_path):
    path = tmp_path / "point.toml"
    stage.write_point(path, {"w_sw": 1590.0, "bench": "full"}, 1.25, "test")
    assert stage.read_point(path) == {"w_sw": 1590.0, "bench": "full"}


# ------------------------------------------------------------------------------
# Stack text
# ------------------------------------------------------------------------------

def test_kit_stack_holds_kit_capacitors_sized_at_nominal():
    point = stage.read_point()
    values = stage.network(point, "tt", "mim_high")
    nominal = stage.network(point, "tt", "mim_low")
    text = stage.stack(values, "kit", nominal=nominal)
    assert len(re.findall(r"^xc\S+ .* cap_cmim ", text, re.MULTILINE)) == 4
    side = stage.side(point["c_shunt"])
    assert f"xcsh  d 0 cap_cmim w={side}u l={side}u" in text
    assert "vsw" not in text and "vlf" not in text


def test_ideal_stack_holds_the_ammeters():
    values = stage.network(stage.read_point(), "ss_hot", "mim_low")
    text = stage.stack(values, "ideal", ammeters=True)
    assert "cap_cmim" not in text
    for line in ("vsw   psw dsw 0", "rm1   psw mid", "vmc   pmc dmc 0", "vlf   vdd fa 0",
                 "vfb   fb  d  0", "vla   d   la 0", "vlb   s2  lb 0"):
        assert line in text
    assert f"csh   d 0 {values['c_shunt']:.6g}" in text


def test_stack_kinds_that_fail():
    values = stage.network(stage.read_point(), "tt", "mim_low")
    with pytest.raises(stage.StageError, match="kit or ideal"):
        stage.stack(values, "nokit")
    with pytest.raises(stage.StageError, match="nominal"):
        stage.stack(values, "kit")


def test_bench_writes_the_precharge():
    text = stage.bench(stage.read_point(), "tt", "mim_low", 10 * stage.PERIOD, 0.0,
                       names=["v(out)"], initial={"v(gc)": 2.9, "v(xgen.y1)": 1.5})
    assert ".ic v(gc)=2.900000\n+ v(xgen.y1)=1.500000\n.options" in text
    plain = stage.bench(stage.read_point(), "tt", "mim_low", 10 * stage.PERIOD, 0.0,
                        names=["v(out)"])
    assert ".ic" not in plain


def test_bench_draws_mismatch_with_its_seed():
    text = stage.bench(stage.read_point(), "ss_hot", "mim_high", 10 * stage.PERIOD, 0.0,
                       names=["v(out)"], seed=12)
    assert ".options seed=12\n.options reltol" in text
    for line in (".lib cornerMOSlv.lib mos_ss_mismatch", ".lib cornerMOShv.lib mos_ss_mismatch",
                 ".lib cornerRES.lib res_wcs_mismatch", ".lib cornerCAP.lib cap_wcs_mismatch",
                 ".lib cornerHBT.lib hbt_wcs_mismatch", ".lib cornerDIO.lib dio_ss\n"):
        assert line in text
    plain = stage.bench(stage.read_point(), "ss_hot", "mim_high", 10 * stage.PERIOD, 0.0,
                        names=["v(out)"])
    assert "seed" not in plain
    assert "_mismatch" not in plain


@pytest.mark.parametrize("seed", ["x", -1, 1.5])
def test_garbled_seed_fails(seed):
    with pytest.raises(stage.StageError):
        stage.bench(stage.read_point(), "tt", "mim_low", 10 * stage.PERIOD, 0.0,
                    names=["v(out)"], seed=seed)


SEEDED = """\
* one lv nmos drawn from the kit's mismatch
.lib cornerMOSlv.lib mos_tt_mismatch
.options seed={seed}
vd d 0 0.6
vg g 0 0.6
xm d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.control
op
print -i(vd)
.endc
.end
"""


def test_kit_mismatch_follows_the_seed(tmp_path):
    """The same seed draws the same device, another seed another."""
    currents = []
    for number, seed in enumerate((3, 3, 4)):
        folder = tmp_path / str(number)
        folder.mkdir()
        (folder / "seeded.sp").write_text(SEEDED.format(seed=seed))
        log = spice.run("seeded.sp", folder)
        currents.append(float(re.search(r"-i\(vd\) = (\S+)", log).group(1)))
    assert currents[0] == currents[1]
    assert abs(currents[2] / currents[0] - 1) > 1e-4


# ------------------------------------------------------------------------------
# Nodes of a cell
# ------------------------------------------------------------------------------

CELL = """\
** sch_path: none
.subckt cell A B VSS
XR1 A mid VSS rppd w=0.5e-6 l=1e-6
XC1 mid B cap_cmim w=5e-6 l=5e-6
XR2 mid VSS VSS rppd w=0.5e-6 l=1e-6
.ends
.end
"""


def test_cell_nodes_are_the_internal_ones(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(CELL)
    assert stage.cell_nodes(path, "xcell") == ["v(xcell.mid)"]


def test_cell_netlist_with_two_tops_fails(tmp_path):
    path = tmp_path / "cell.spice"
    other = ".subckt other C\nXR3 C 0 0 rppd w=1e-6 l=1e-6\n.ends\n"
    path.write_text(CELL.replace(".end\n", other + ".end\n"))
    with pytest.raises(stage.StageError, match="one top subcircuit"):
        stage.cell_nodes(path, "xcell")
