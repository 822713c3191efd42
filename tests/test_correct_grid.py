# ==============================================================================
# test_correct_grid.py   Filament grid carried to fine cross-sections
# ==============================================================================

import pytest

import correct_grid
from spokelay import correction, inductor
from spokelay.correction import CorrectionError

SHEET_TM2 = inductor.sheet("TopMetal2", inductor.RPPD_RANGE[1], inductor.TNOM)


@pytest.mark.parametrize("tracks", [1, 3])
def test_section_dc_resistance_by_hand(tracks):
    ((r_dc, l_dc),) = correction.section_impedance(10.0, 2.0, tracks, (4, 2, 0.0), [0.0])
    assert r_dc == pytest.approx(tracks * SHEET_TM2 * correction.LENGTH / 10.0, rel=1e-9)
    assert l_dc > 0


def test_finer_section_crowds_more():
    coarse = correction.section_impedance(20.0, 2.0, 2, (4, 2, 0.0), [0.0, 2.45e9])
    fine = correction.section_impedance(20.0, 2.0, 2, (12, 4, 0.8), [0.0, 2.45e9])
    assert fine[0][0] == pytest.approx(coarse[0][0], rel=1e-9)
    assert fine[1][0] > coarse[1][0] * 1.02
    assert fine[1][1] < coarse[1][1]


def test_neighbour_track_raises_the_loss_per_track():
    one = correction.section_impedance(20.0, 2.0, 1, (8, 3, 0.0), [2.45e9])[0][0]
    two = correction.section_impedance(20.0, 2.0, 2, (8, 3, 0.0), [2.45e9])[0][0]
    assert two / 2 > one


@pytest.mark.parametrize("width, space, tracks", [(0.0, 2.0, 1), (20.0, 0.0, 2), (20.0, 2.0, 0)])
def test_undrawable_section_fails(width, space, tracks):
    with pytest.raises(CorrectionError):
        correction.section_impedance(width, space, tracks, (4, 2, 0.0), [0.0])


def grid_row():
    return {"w": 10, "s": 2, "d": 100, "n": 2, "frequency_hz": [0.0, 2.45e9],
            "r_ohm": [1.0, 1.3], "l_h": [1e-9, 0.98e-9]}


def test_corrected_row_keeps_dc_and_scales_the_rise(monkeypatch):
    monkeypatch.setattr(correction, "factors",
                        lambda width, space, tracks, frequencies: [(1.0, 1.0), (1.1, 0.99)])
    (plain,) = correct_grid.corrected([grid_row()])
    assert plain["r_ohm"] == pytest.approx([1.0, 1.43])
    assert plain["l_h"] == pytest.approx([1e-9, 0.9702e-9])
    (pieces,) = correct_grid.corrected([grid_row()], piece_excess=1.1)
    assert pieces["r_ohm"] == pytest.approx([1.0, 1.0 + 0.43 * 1.1])


def test_row_without_dc_fails():
    row = grid_row()
    row["frequency_hz"] = [1e6, 2.45e9]
    with pytest.raises(CorrectionError, match="not DC"):
        correct_grid.corrected([row])


def test_command_line_refuses_an_empty_grid(tmp_path, capsys):
    grid = tmp_path / "grid.json"
    grid.write_text('{"spirals": []}')
    assert correct_grid.main([str(grid), str(tmp_path / "out.json")]) == 1
    assert "holds no spiral" in capsys.readouterr().err
