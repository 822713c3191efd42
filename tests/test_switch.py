# ==============================================================================
# test_switch.py   Switch array straps, trunks and subcircuit
# ==============================================================================

import klayout.db as db
import pytest

from spokelay import kit, switch


def spec(**change):
    values = dict(device="sg13_lv_nmos", finger_width=3.0, length=0.13, fingers=28, rows=2,
                  drain_dc_ma=4.0, drain_rms_ma=6.0, gate_cap_ff_per_um=2.0, gate_swing_v=0.75,
                  slots=["drain", "source"])
    values.update(change)
    return switch.SwitchSpec(**values)


def build(tmp_path, **change):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, switch.build(layout, spec(**change), "array", tmp_path)


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    return build(tmp_path_factory.mktemp("switch"))


# spec checks
def test_unequal_rows_fail():
    with pytest.raises(switch.SwitchError, match="equal rows"):
        spec(fingers=27, rows=2).check()


def test_odd_fingers_per_row_fail():
    with pytest.raises(switch.SwitchError, match="even"):
        spec(fingers=26, rows=2).check()


def test_missing_trunk_kind_fails():
    with pytest.raises(switch.SwitchError, match="no source trunk"):
        spec(slots=["drain", "drain"]).check()


def test_zero_current_fails():
    with pytest.raises(switch.SwitchError, match="RMS current must be positive"):
        spec(drain_rms_ma=0.0).check()


def test_zero_gate_swing_fails():
    with pytest.raises(switch.SwitchError, match="gate swing must be positive"):
        spec(gate_swing_v=0.0).check()


# gate current, omega Cg Vg
def test_gate_current_of_the_switch_by_hand():
    # 2 pi x 2.45 GHz x 2.0 fF/um x 1500 um x 0.75 V / sqrt 2 = 24.49 mA
    assert switch.gate_current_ma(2.0, 1500.0, 0.75) == pytest.approx(24.49, abs=0.01)


def test_gate_current_scales_with_width_and_swing():
    base = switch.gate_current_ma(1.0, 100.0, 0.5)
    assert switch.gate_current_ma(1.0, 200.0, 0.5) == pytest.approx(2 * base)
    assert switch.gate_current_ma(1.0, 100.0, 1.0) == pytest.approx(2 * base)


def test_gate_current_refuses_a_negative_capacitance():
    with pytest.raises(switch.SwitchError, match="gate capacitance must be positive"):
        switch.gate_current_ma(-2.0, 1500.0, 0.75)


# gate strap width and riser length
def test_gate_strap_at_and_past_the_narrow_rule():
    # three narrow lines of 0.6 mA carry 1.8 mA; past that the strap widens
    assert switch.gate_strap_width(1.80, 0.29) == pytest.approx(0.29)
    assert switch.gate_strap_width(1.81, 0.29) == pytest.approx(0.305)


def test_gate_strap_width_for_the_switch_bar():
    # 4.08 mA over three metals at 2 mA/um each needs 0.68 um, one step more
    assert switch.gate_strap_width(4.0819, 0.29) == pytest.approx(0.685)


def test_riser_length_holds_the_cuts():
    # 4.08 mA needs 11 cuts, one row across 0.685 um, pitch 0.48 um
    assert switch.riser_length(4.0819, 0.685) == pytest.approx(10 * 0.48 + 0.29 + 0.5 + 0.005)
    assert switch.riser_length(0.4, 0.685) < switch.riser_length(0.41, 0.685)


def test_gate_straps_too_wide_for_the_bands_fail(tmp_path):
    with pytest.raises(switch.SwitchError, match="leave no room"):
        build(tmp_path, finger_width=1.0, fingers=28, gate_cap_ff_per_um=400.0)


# straps meet the current rules they were sized by
def test_every_strap_carries_its_current(small):
    _, array = small
    assert array.straps
    for strap in array.straps:
        assert strap.capacity_ma() >= strap.current_ma, strap


def test_stripe_cuts_carry_the_stripe_current(small):
    _, array = small
    stripes = [s for s in array.straps if s.net in ("drain", "source")]
    assert len(stripes) == 2 * 15
    for strap in stripes:
        for cut in ("Via1", "Via2", "Via3"):
            assert strap.cuts[cut] * kit.CUT_CURRENT_MA[cut] >= strap.current_ma, (cut, strap)


def test_rms_sets_the_stripe_current_when_larger(small):
    _, array = small
    drains = [s for s in array.straps if s.net == "drain"]
    assert drains[0].current_ma == pytest.approx(6.0 / (7 * 2))


def test_too_few_band_cuts_fail(tmp_path):
    # 2 um fingers leave room for one Via3 per stripe in its band
    with pytest.raises(switch.SwitchError, match="Via3 carry 0.40 mA"):
        build(tmp_path, finger_width=2.0)


def test_dc_sets_the_stripe_current_when_larger(tmp_path):
    _, array = build(tmp_path, drain_dc_ma=6.3, drain_rms_ma=6.0)
    drains = [s for s in array.straps if s.net == "drain"]
    assert drains[0].current_ma == pytest.approx(6.3 / (7 * 2))


def test_strap_width_follows_the_current(tmp_path):
    # 20 drain stripes at 0.2 and 1.58 mA; Metal2 widens past 1.56 mA
    hv = dict(device="sg13_hv_nmos", length=0.45, finger_width=10.0, fingers=40,
              slots=["drain", "source"] * 2)
    _, low = build(tmp_path / "low", drain_rms_ma=4.0, drain_dc_ma=3.0, **hv)
    _, high = build(tmp_path / "high", drain_rms_ma=31.6, drain_dc_ma=20.0, **hv)
    width_low = [s.width["Metal2"] for s in low.straps if s.net == "drain"][0]
    width_high = [s.width["Metal2"] for s in high.straps if s.net == "drain"][0]
    assert width_high > width_low


def test_current_past_the_pitch_fails(tmp_path):
    # lv straps fit 0.27 um, so a stripe holds at most 0.36 + 2 x 0.6 mA
    with pytest.raises(switch.SwitchError, match="fit only"):
        build(tmp_path, finger_width=5.0, drain_rms_ma=14 * 1.57)


def test_strap_width_just_inside_and_past_the_pitch():
    # lv pitch 0.51 um leaves 0.27 um, which holds 0.36 + 2 x 0.6 mA
    assert switch.strap_width_for(1.56, 0.26, 0.51) == pytest.approx(0.26)
    with pytest.raises(switch.SwitchError, match="fit only 0.270"):
        switch.strap_width_for(1.565, 0.26, 0.51)


def test_strap_width_steps_past_the_narrow_rule():
    # past 1.56 mA the line leaves the narrow range and widens by the grid
    assert switch.strap_width_for(1.60, 0.26, 0.83) == pytest.approx(0.31)
    width = switch.strap_width_for(2.0, 0.26, 0.83)
    assert 2 * kit.line_limit_ma("Metal2", width) + 0.36 >= 2.0
    assert 2 * kit.line_limit_ma("Metal2", width - 0.005) + 0.36 < 2.0


def test_overloaded_trunk_fails(tmp_path):
    # a 1.66 um trunk of Metal5 and TopMetal1 holds 28.2 mA
    layout = db.Layout()
    layout.dbu = 0.001
    array = switch.build(layout, spec(finger_width=5.0, fingers=56, drain_rms_ma=30.0),
                         "array", tmp_path, trunks=False)
    x0 = array.span[0]
    with pytest.raises(switch.SwitchError, match="drain trunk of 1.66 um carries 30.0 mA"):
        switch.draw_trunks(layout, array, x0, x0 + 6.8)


def test_gate_path_rows_carry_their_current(small):
    _, array = small
    bars = [s for s in array.straps if s.net == "gate bar"]
    risers = [s for s in array.straps if s.net == "gate riser"]
    buses = [s for s in array.straps if s.net == "gate bus"]
    assert len(bars) == len(risers) == 2 * 2 and len(buses) == 1
    assert bars[0].current_ma == pytest.approx(array.spec.gate_rms_ma / 4)
    assert buses[0].current_ma == pytest.approx(array.spec.gate_rms_ma)
    for strap in bars + risers + buses:
        assert strap.capacity_ma() >= strap.current_ma, strap
        for cut in ("Via2", "Via3"):
            assert strap.cuts[cut] * kit.CUT_CURRENT_MA[cut] >= strap.current_ma, (cut, strap)


# drawn layers and subcircuit
def test_trunks_and_taps_are_drawn(small):
    layout, array = small
    assert [kind for _, _, kind in array.trunk_x] == ["drain", "source"]
    assert len(array.tap_y) == 3
    top_metal = db.Region(array.cell.begin_shapes_rec(layout.layer(*kit.LAYERS["TopMetal1"]))).merged()
    assert top_metal.count() == 2


def test_subcircuit_repeats_rows_without_multiplier(small):
    _, array = small
    text = array.subcircuit("sw")
    lines = text.splitlines()
    assert lines[0] == ".subckt sw D G S B"
    assert lines[1] == "Xrow0 D G S B sg13_lv_nmos w=42u l=0.13u ng=14"
    assert len([line for line in lines if line.startswith("X")]) == 2
    assert "m=" not in text


# band current: stripes between two trunks split at the midpoint
def test_band_current_end_segment():
    assert switch.band_current([0.5, 1.5, 2.5], 1.0, [(3.0, 4.0)]) == pytest.approx(3.0)


def test_band_current_unequal_gaps_in_both_orders():
    trunks = [(0.0, 1.0), (10.0, 11.0), (14.0, 15.0)]
    left_heavy = [2, 3, 4, 5, 6, 7, 8, 9, 12]
    right_heavy = [2, 12, 13, 13.5]
    assert switch.band_current(left_heavy, 1.0, trunks) == pytest.approx(4.0)
    assert switch.band_current(right_heavy, 1.0, trunks) == pytest.approx(2.0)
    assert switch.band_current(left_heavy, 1.0, list(reversed(trunks))) == pytest.approx(4.0)


def test_band_without_trunk_fails():
    with pytest.raises(switch.SwitchError, match="no trunk"):
        switch.band_current([1.0], 1.0, [])


# trunk shares of a band: stripes under a trunk, to the midpoint, and the ends
def test_trunk_shares_split_at_the_midpoint():
    stripes = [(x, 1.0) for x in (0.5, 1.5, 3.5, 5.5, 7.0, 8.5, 12.0)]
    assert switch.trunk_shares(stripes, [(3.0, 4.0), (10.0, 11.0)]) == pytest.approx([5.0, 2.0])


def test_trunk_shares_unequal_in_both_orders():
    stripes = [(2.0, 0.5), (12.0, 1.5), (13.0, 1.5)]
    trunks = [(0.0, 1.0), (14.0, 15.0)]
    assert switch.trunk_shares(stripes, trunks) == pytest.approx([0.5, 3.0])
    assert switch.trunk_shares(stripes, trunks[::-1]) == pytest.approx([3.0, 0.5])


def test_trunk_shares_without_trunk_fail():
    with pytest.raises(switch.SwitchError, match="no trunk"):
        switch.trunk_shares([(1.0, 1.0)], [])


# joints of the drawn array
def test_band_joints_carry_the_row_current(small):
    _, array = small
    row_ma = max(array.spec.drain_dc_ma, array.spec.drain_rms_ma) / array.spec.rows
    bands = [s for s in array.straps if s.net in ("drain band", "source band")]
    assert len(bands) == 2 * array.spec.rows
    for strap in bands:
        assert [joint.cut for joint in strap.joints] == ["Via4"]
        assert sum(joint.current_ma for joint in strap.joints) == pytest.approx(row_ma)


def test_trunks_carry_what_their_bands_feed(small):
    _, array = small
    for x0, _, kind in array.trunk_x:
        trunk = next(s for s in array.straps if s.net == f"{kind} trunk" and s.box[0] == x0)
        fed = sum(joint.current_ma for s in array.straps if s.net == f"{kind} band"
                  for joint in s.joints if joint.box[0] == x0)
        assert trunk.current_ma >= fed - 1e-9


def test_record_moves_the_joints(small):
    _, array = small
    strap = next(s for s in array.straps if s.net == "drain")
    row = strap.record("drain 0", 1.0, 2.0)
    assert row["cuts"] == sorted({joint.cut for joint in strap.joints}) == ["Via1", "Via2", "Via3"]
    for joint, written in zip(strap.joints, row["joints"]):
        x0, y0, x1, y1 = joint.box
        assert written["box"] == pytest.approx([x0 + 1.0, y0 + 2.0, x1 + 1.0, y1 + 2.0])
        assert written["current_ma"] == pytest.approx(joint.current_ma, abs=1e-4)
