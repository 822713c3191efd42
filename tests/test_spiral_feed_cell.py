# ==============================================================================
# test_spiral_feed_cell.py   Sizes input and schematic of the DC-feed spiral
# ==============================================================================

import re

import pytest

import spiral_feed
import study
from spokelay import inductor


def test_committed_sizes_read(root):
    spec = spiral_feed.read_spec(root / "design/primitives/spiral_feed.toml")
    assert (spec.width, spec.space, spec.inner, spec.turns) == (25.5, 2.0, 580.22, 1)


def test_sizes_give_the_study_inductance(root):
    point = study.read_point(root / "benches/study/output_stage/points/attempt4_search.toml")
    spec = spiral_feed.read_spec(root / "design/primitives/spiral_feed.toml")
    assert spec.width == point["w_feed"]
    assert inductor.current_sheet(spec.turns, spec.inner, spec.width, spec.space) == \
        pytest.approx(point["l_feed"], rel=1e-3)


def test_schematic_holds_the_sizes(root):
    spec = spiral_feed.read_spec(root / "design/primitives/spiral_feed.toml")
    text = (root / "design/primitives/spiral_feed.sch").read_text()
    for key, value in (("w", spec.width), ("s", spec.space), ("d", spec.inner)):
        assert re.search(rf"^{key}={value:g}u$", text, re.MULTILINE)
    assert re.search(rf"^nr_r={spec.turns}$", text, re.MULTILINE)
    assert "m=@m" not in text


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        spiral_feed.read_spec(tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[spiral\n")
    with pytest.raises(ValueError, match="not valid TOML"):
        spiral_feed.read_spec(path)


def test_missing_key(root, tmp_path):
    text = (root / "design/primitives/spiral_feed.toml").read_text()
    path = tmp_path / "short.toml"
    path.write_text(re.sub(r"^turns .*\n", "", text, flags=re.MULTILINE))
    with pytest.raises(ValueError, match="no 'turns'"):
        spiral_feed.read_spec(path)


def test_wrong_type(root, tmp_path):
    text = (root / "design/primitives/spiral_feed.toml").read_text()
    path = tmp_path / "typed.toml"
    path.write_text(re.sub(r"^turns .*$", 'turns = "two"', text, flags=re.MULTILINE))
    with pytest.raises(ValueError, match="turns"):
        spiral_feed.read_spec(path)
