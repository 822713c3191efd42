# ==============================================================================
# test_devices.py   Device cells and their size checks
# ==============================================================================

import klayout.db as db
import pytest

from spokelay import devices, kit


def size(device="sg13_lv_nmos", width=1.0, length=0.13, fingers=2):
    return devices.MosSize(device, width, length, fingers)


# kit minimums, read from the kit
def test_limits_from_the_kit():
    assert devices.device_limits("sg13_lv_nmos")["min_length"] == pytest.approx(0.13)
    assert devices.device_limits("sg13_hv_nmos")["min_length"] == pytest.approx(0.45)
    assert devices.device_limits("sg13_hv_nmos")["min_width"] == pytest.approx(0.30)


@pytest.mark.parametrize("device, width, length", [
    ("sg13_lv_nmos", 0.15, 0.13), ("sg13_hv_nmos", 0.30, 0.45)])
def test_minimum_size_passes(device, width, length):
    devices.check_size(size(device, width, length))


def test_finger_under_minimum_names_the_rule():
    with pytest.raises(devices.DeviceError, match="finger width 0.295 um is under the kit's minimum of 0.3"):
        devices.check_size(size("sg13_hv_nmos", 0.295, 0.45))


def test_length_under_device_minimum_names_the_rule():
    with pytest.raises(devices.DeviceError, match="length 0.44 um is under the device's minimum of 0.45"):
        devices.check_size(size("sg13_hv_nmos", 1.0, 0.44))


def test_lv_length_just_under_minimum():
    with pytest.raises(devices.DeviceError, match="minimum of 0.13"):
        devices.check_size(size("sg13_lv_nmos", 1.0, 0.125))


def test_finger_over_maximum_fails():
    with pytest.raises(devices.DeviceError, match="maximum"):
        devices.check_size(size("sg13_lv_nmos", 10.005, 0.13))


def test_off_grid_width_fails():
    with pytest.raises(devices.DeviceError, match="grid"):
        devices.check_size(size("sg13_lv_nmos", 1.001, 0.13))


def test_unknown_device_fails():
    with pytest.raises(devices.DeviceError, match="unknown device"):
        devices.check_size(size("sg13_lv_pfet"))


def test_zero_fingers_fail():
    with pytest.raises(devices.DeviceError, match="finger count"):
        devices.check_size(size(fingers=0))


# generators
@pytest.mark.parametrize("generator", ["magic", "pcell"])
def test_generators_draw_the_fingers(tmp_path, generator):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = devices.device_cell(layout, size("sg13_hv_nmos", 2.0, 0.45, 3), tmp_path, generator)
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["GatPoly"]))).merged()
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["Activ"]))).merged()
    gates = poly & activ
    assert gates.count() == 3
    assert all(abs(g.bbox().width() * layout.dbu - 0.45) < 1e-6 for g in gates.each())
    assert all(abs(g.bbox().height() * layout.dbu - 2.0) < 1e-6 for g in gates.each())
    texts = [s for index in layout.layer_indexes() for s in cell.begin_shapes_rec(index)
             if s.shape().is_text()]
    assert texts == []


def test_unknown_generator_fails(tmp_path):
    with pytest.raises(devices.DeviceError, match="unknown generator"):
        devices.device_cell(db.Layout(), size(), tmp_path, "gdsfactory")


def test_spice_line_has_no_multiplier():
    line = devices.spice_line("a", size(width=5.0, fingers=4), "d", "g", "s", "b")
    assert line == "Xa d g s b sg13_lv_nmos w=20u l=0.13u ng=4"
