#!/usr/bin/env python3
# ==============================================================================
# note_tables.py   Drive chain note tables from the drive bench's runs
# ==============================================================================

import argparse
import sys
from pathlib import Path

from spokelay import files, stage

COLUMNS = {
    "corners": ["Corner", "MIM", "Drive (dBm)", "Gate (V)", "Gate peak (V)", "Gate H2 (dBc)",
                "Preamp (mW)", "Pout (dBm)", "Gain (dB)", "PAE (%)", "Stress",
                "Preamplifier stress"],
    "drives": ["Corner", "MIM", "Drive (dBm)", "Gate (V)", "Gate peak (V)", "Preamp (mW)",
               "Pout (dBm)", "Gain (dB)", "PAE (%)", "Stress", "Preamplifier stress"],
    "model": ["Corner", "MIM", "Gate (V)", "Model (V)", "Difference (V)", "Preamp (mW)",
              "Model (mW)", "Difference (%)", "Past a margin"],
    "startup": ["Corner", "MIM", "Drive (dBm)", "Start-up stress", "PMOS", "lv gate DC parts"],
    "mismatch": ["Corner", "Seed", "lv gate (V)", "hv gate (V)", "Start-up stress", "PMOS",
                 "lv gate DC parts", "Pout (dBm)", "PAE (%)", "Outside"],
    "spurs": ["Corner", "Carrier (MHz)", "Largest spur (dBc)", "At (MHz)", "lv gate tone (mV)",
              "Tone (MHz)", "Its sideband (dBc)"],
}


class TableError(ValueError):
    pass


def cells(kind, row):
    if "error" in row:
        raise TableError(f"{row['corner']} {row['mim']}: the run failed ({row['error']})")
    mim = row["mim"].removeprefix("mim_")
    stress = f"{row['stress_ratio']:.3f} ({row['stress_worst']})"
    preamp = f"{row['preamp_stress']:.3f} ({row['preamp_worst']})"
    if kind == "corners":
        return [row["corner"], mim, f"{row['drive_dbm']:g}", f"{row['gate_v']:.3f}",
                f"{row['gate_peak_v']:.3f}", f"{row['gate_h2_dbc']:.1f}",
                f"{row['preamp_mw']:.2f}", f"{row['pout_dbm']:.2f}", f"{row['gain_db']:.2f}",
                f"{row['pae_pct']:.1f}", stress, preamp]
    if kind in ("startup", "mismatch"):
        if "startup_stress" not in row:
            raise TableError(f"{row['corner']} {row['mim']}: no start-up figures in the row")
        startup = [f"{row['startup_stress']:.3f} ({row['startup_worst']})",
                   f"{row['startup_pmos']:.3f} ({row['startup_pmos_worst']})",
                   f"{row['lv_dc_stress']:.3f} ({row['lv_dc_worst']})"]
        if kind == "startup":
            return [row["corner"], mim, f"{row['drive_dbm']:g}"] + startup
        if "seed" not in row:
            raise TableError(f"{row['corner']} {row['mim']}: no seed in the row")
        outside = "; ".join(stage.sample_misses(row)) or "no"
        return ([row["corner"], str(row["seed"]), f"{row['gm_v']:.4f}", f"{row['gc_v']:.4f}"]
                + startup + [f"{row['pout_dbm']:.2f}", f"{row['pae_pct']:.1f}", outside])
    if kind == "spurs":
        return [row["corner"], f"{row['frequency_mhz']:.0f}", f"{row['spur_dbc']:.1f}",
                f"{row['spur_mhz']:.0f}", f"{row['gm_clock_mv']:.3f}",
                f"{row['gm_clock_mhz']:.0f}", f"{row['clock_sideband_dbc']:.1f}"]
    if kind == "drives":
        return [row["corner"], mim, f"{row['drive_dbm']:.2f}", f"{row['gate_v']:.3f}",
                f"{row['gate_peak_v']:.3f}", f"{row['preamp_mw']:.2f}",
                f"{row['pout_dbm']:.2f}", f"{row['gain_db']:.2f}", f"{row['pae_pct']:.1f}",
                stress, preamp]
    if "model_gate_v" not in row:
        raise TableError(f"{row['corner']} {row['mim']}: no model figures in the row")
    share = 100 * (row["preamp_mw"] / row["model_preamp_mw"] - 1)
    return [row["corner"], mim, f"{row['gate_v']:.3f}", f"{row['model_gate_v']:.3f}",
            f"{row['gate_v'] - row['model_gate_v']:+.3f}", f"{row['preamp_mw']:.2f}",
            f"{row['model_preamp_mw']:.2f}", f"{share:+.0f}",
            "yes" if row["departs"] else "no"]


def table(kind, rows):
    """An rst list-table of the rows, the header first."""
    if kind not in COLUMNS:
        raise TableError(f"table kind {kind!r} must be one of {', '.join(COLUMNS)}")
    if not rows:
        raise TableError("no rows")
    if kind == "model":
        rows = [row for row in rows if "model_gate_v" in row]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for values in [COLUMNS[kind]] + [cells(kind, row) for row in rows]:
        lines.append(f"   * - {values[0]}")
        lines += [f"     - {value}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="rst tables of the drive chain note")
    parser.add_argument("kind", choices=list(COLUMNS))
    parser.add_argument("runs", help="JSON rows of drive_bench.py")
    args = parser.parse_args(argv)
    try:
        rows = files.load_json(Path(args.runs), TableError, "drive bench rows")
        if not isinstance(rows, list):
            raise TableError(f"{args.runs}: expected a list of rows")
        print(table(args.kind, rows), end="")
    except TableError as error:
        print(f"note_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
