# ==============================================================================
# test_inductor_fits.py   Model constants against the generators that fit them
# ==============================================================================

import json

import pytest

import fit_crowding
import fit_inductance
from spokelay import files, inductor


def test_crowding_constants_are_the_fit(root):
    rows = files.load_json(root / "benches/spiral/peec_grid_converged.json")["spirals"]
    fitted = fit_crowding.pack(fit_crowding.fit(rows))
    assert fitted == pytest.approx(fit_crowding.pack(inductor.CROWDING), rel=2e-4)


def test_current_sheet_constants_are_the_fit(tmp_path):
    rows = fit_inductance.grid(tmp_path)
    coefficients, error, keep = fit_inductance.fit(rows)
    assert list(coefficients) == pytest.approx(inductor.CURRENT_SHEET, rel=2e-4)
    assert abs(error[keep]).max() < 0.04


def test_crowding_fit_refuses_an_empty_grid(tmp_path, capsys):
    path = tmp_path / "grid.json"
    path.write_text(json.dumps({"generator": "x", "spirals": []}))
    assert fit_crowding.main([str(path)]) == 1
    assert "holds no spiral" in capsys.readouterr().err


def test_crowding_fit_refuses_a_missing_grid(tmp_path):
    with pytest.raises(ValueError, match="is missing"):
        fit_crowding.main([str(tmp_path / "none.json")])
