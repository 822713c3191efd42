#!/usr/bin/env python3
# ==============================================================================
# report_tables.py   Datasheet tables from a study point's runs
# ==============================================================================

import argparse
import sys

from spokelay import files

PAIRS = ("gs", "gd", "gb", "ds", "db", "sb")


class TableError(ValueError):
    pass


def read_runs(path):
    runs = files.load_json(path, TableError, "runs file")
    for label in ("nominal", "halved"):
        if label not in runs or not runs[label]:
            raise TableError(f"{path}: no '{label}' runs")
        for row in runs[label]:
            if "error" in row:
                raise TableError(f"{path}: {label} {row['corner']} {row['mim']}: {row['error']}")
    return runs


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(lines)


def figures_table(runs):
    header = ["Corner", "MIM", "Pout (dBm)", "Drain eff. (%)", "PAE est. (%)", "Gain (dB)",
              "Drain peak (V)", "Mid peak (V)", "Cascode gate (V)", "Stress", "Worst pair"]
    rows = []
    for row in runs["nominal"]:
        rows.append([row["corner"], row["mim"].replace("mim_", ""), f"{row['pout_dbm']:.2f}",
                     f"{row['drain_eff_pct']:.1f}", f"{row['pae_est_pct']:.1f}",
                     f"{row['gain_db']:.1f}", f"{row['vd_peak']:.2f}", f"{row['vmid_peak']:.2f}",
                     f"{row['gc_avg']:.2f}", f"{row['stress_ratio']:.3f}", row["stress_worst"]])
    return list_table(header, rows)


def margin_table(runs):
    """Margin of every pair, 1 - peak / rating, worst over the MIM extremes."""
    devices = sorted({key.split(".")[0] for key in runs["nominal"][0]["pairs"]})
    header = ["Corner", "Device"] + [pair.upper() for pair in PAIRS]
    rows = []
    corners = []
    for row in runs["nominal"]:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    for corner in corners:
        mine = [row for row in runs["nominal"] if row["corner"] == corner]
        for device in devices:
            cells = []
            for pair in PAIRS:
                ratio = max(row["pairs"][f"{device}.{pair}"] for row in mine)
                cells.append(f"{1 - ratio:+.2f}")
            rows.append([corner, device] + cells)
    return list_table(header, rows)


def fault_table(runs):
    header = ["Corner", "MIM", "Drain peak (V)", "Halved (V)", "Stress", "Halved stress",
              "PAE est. (%)", "Halved PAE (%)"]
    rows = []
    for nominal, halved in zip(runs["nominal"], runs["halved"]):
        rows.append([nominal["corner"], nominal["mim"].replace("mim_", ""),
                     f"{nominal['vd_peak']:.2f}", f"{halved['vd_peak']:.2f}",
                     f"{nominal['stress_ratio']:.3f}", f"{halved['stress_ratio']:.3f}",
                     f"{nominal['pae_est_pct']:.1f}", f"{halved['pae_est_pct']:.1f}"])
    return list_table(header, rows)


def drive_table(runs):
    header = ["Corner", "MIM", "Gate RMS (mA)", "Gate C (pF)", "Drive (mW)",
              "Switch DC (mA)", "Switch RMS (mA)"]
    rows = []
    for row in runs["nominal"]:
        rows.append([row["corner"], row["mim"].replace("mim_", ""), f"{row['gate_rms_ma']:.1f}",
                     f"{row['gate_cap_pf']:.2f}", f"{row['drive_mw']:.2f}",
                     f"{row['switch_dc_ma']:.1f}", f"{row['switch_rms_ma']:.1f}"])
    return list_table(header, rows)


TABLES = {"figures": figures_table, "margins": margin_table, "fault": fault_table,
          "drive": drive_table}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="report_tables.py")
    parser.add_argument("runs")
    parser.add_argument("table", choices=list(TABLES))
    args = parser.parse_args(argv)
    try:
        print(TABLES[args.table](read_runs(args.runs)))
    except (TableError, KeyError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
