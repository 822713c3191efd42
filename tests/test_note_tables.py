# ==============================================================================
# test_note_tables.py   Drive chain note tables from bench rows
# ==============================================================================

import json
import subprocess
import sys

import pytest

import note_tables

ROW = {"corner": "ss_hot", "mim": "mim_low", "drive_dbm": -5.0, "gate_v": 0.6904,
       "gate_peak_v": 1.2421, "gate_h2_dbc": -29.14, "preamp_mw": 6.153, "pout_dbm": 13.672,
       "gain_db": 18.704, "pae_pct": 30.31, "stress_ratio": 0.9121,
       "stress_worst": "xgen.xm4.db", "preamp_stress": 0.8812,
       "preamp_worst": "xpre.xm2.gs", "model_gate_v": 0.6817, "model_preamp_mw": 5.908,
       "departs": False}


def test_corner_row_in_the_note_format():
    text = note_tables.table("corners", [ROW])
    lines = text.splitlines()
    assert lines[:4] == [".. list-table::", "   :header-rows: 1", "", "   * - Corner"]
    row = lines[lines.index("   * - ss_hot"):]
    assert row == ["   * - ss_hot", "     - low", "     - -5", "     - 0.690", "     - 1.242",
                   "     - -29.1", "     - 6.15", "     - 13.67", "     - 18.70", "     - 30.3",
                   "     - 0.912 (xgen.xm4.db)", "     - 0.881 (xpre.xm2.gs)"]


def test_model_rows_give_the_difference_both_ways():
    above = note_tables.table("model", [ROW])
    assert "     - +0.009" in above and "     - +4" in above and "     - no" in above
    below = note_tables.table("model", [dict(ROW, gate_v=0.6317, preamp_mw=5.0,
                                             departs=True)])
    assert "     - -0.050" in below and "     - -15" in below and "     - yes" in below


def test_model_table_leaves_out_rows_without_a_model():
    other = dict(ROW, corner="slow_cold")
    del other["model_gate_v"]
    assert "slow_cold" not in note_tables.table("model", [ROW, other])


@pytest.mark.parametrize("rows, kind", [([], "corners"), ([ROW], "nokit"),
                                        ([{"corner": "tt", "mim": "mim_low",
                                           "error": "ngspice failed"}], "corners")])
def test_bad_rows_or_kind_fail(rows, kind):
    with pytest.raises(note_tables.TableError):
        note_tables.table(kind, rows)


@pytest.mark.parametrize("text", [None, "{", '{"rows": 1}'])
def test_command_fails_on_missing_or_garbled_rows(root, tmp_path, text):
    path = tmp_path / "rows.json"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, str(root / "benches/drive/note_tables.py"),
                             "corners", str(path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == "" and result.stderr.startswith("note_tables: ")


def test_command_prints_the_table(root, tmp_path):
    path = tmp_path / "rows.json"
    path.write_text(json.dumps([ROW]))
    result = subprocess.run([sys.executable, str(root / "benches/drive/note_tables.py"),
                             "drives", str(path)], capture_output=True, text=True, check=True)
    assert "   * - ss_hot" in result.stdout and "     - -5.00" in result.stdout


STARTUP = {"startup_stress": 0.9712, "startup_worst": "xcas.gs", "startup_pmos": 0.9123,
           "startup_pmos_worst": "xgen.xm5.db", "lv_dc_stress": 0.8511,
           "lv_dc_worst": "xgen.xm52.db"}


def test_startup_row_in_the_note_format():
    text = note_tables.table("startup", [ROW | STARTUP])
    assert ("     - 0.971 (xcas.gs)\n     - 0.912 (xgen.xm5.db)\n     - 0.851 (xgen.xm52.db)"
            in text)


@pytest.mark.parametrize("changes, outside", [
    ({}, "no"), ({"gm_v": 1.4512}, "lv gate 1.451 V"), ({"gc_v": 2.6991}, "hv gate 2.699 V"),
    ({"startup_stress": 1.0012}, "start-up stress 1.001")])
def test_mismatch_row_names_what_it_misses(changes, outside):
    row = ROW | STARTUP | {"seed": 7, "gm_v": 1.3412, "gc_v": 2.8512} | changes
    lines = note_tables.table("mismatch", [row]).splitlines()
    assert lines[lines.index("   * - ss_hot") + 1] == "     - 7"
    assert lines[-1] == f"     - {outside}"


def test_mismatch_row_without_its_figures_fails():
    with pytest.raises(note_tables.TableError):
        note_tables.table("mismatch", [ROW | STARTUP])
    with pytest.raises(note_tables.TableError):
        note_tables.table("startup", [ROW])


def test_spur_row_in_the_note_format():
    row = ROW | {"frequency_mhz": 2441.0, "spur_dbc": -75.04, "spur_mhz": 2580.2,
                 "gm_clock_mv": 0.3751, "gm_clock_mhz": 139.4, "clock_sideband_dbc": -75.04}
    lines = note_tables.table("spurs", [row]).splitlines()
    assert lines[-7:] == ["   * - ss_hot", "     - 2441", "     - -75.0", "     - 2580",
                          "     - 0.375", "     - 139", "     - -75.0"]
