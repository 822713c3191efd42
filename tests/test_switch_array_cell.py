# ==============================================================================
# test_switch_array_cell.py   Sizes input of the switch array cell
# ==============================================================================

import re

import pytest

from spokelay import switch


def test_committed_sizes_read(root):
    spec = switch.read_spec(root / "design/primitives/switch_array.toml")
    assert spec.fingers == 120 and spec.slots == ["drain", "source"] * 3


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        switch.read_spec(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[array\n")
    with pytest.raises(ValueError, match="not valid TOML"):
        switch.read_spec(path)


def test_missing_key(root, tmp_path):
    text = (root / "design/primitives/switch_array.toml").read_text()
    path = tmp_path / "short.toml"
    path.write_text(re.sub(r"^drain_rms_ma .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(ValueError, match="no 'drain_rms_ma'"):
        switch.read_spec(path)


def test_schematic_holds_the_total_width(root):
    text = (root / "design/primitives/switch_array.sch").read_text()
    spec = switch.read_spec(root / "design/primitives/switch_array.toml")
    assert f"w={spec.finger_width * spec.fingers:g}u" in text
    assert f"ng={spec.fingers}" in text
