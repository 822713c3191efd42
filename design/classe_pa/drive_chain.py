#!/usr/bin/env python3
# ==============================================================================
# drive_chain.py   Writes the input match, preamplifier and interstage schematics
# ==============================================================================
"""Writes input_match.sch, preamplifier.sch and interstage_match.sch.

The schematics are placed in the same form as the gate generators', and the
interstage values come from the sizing table.
"""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
from spokelay import files, inductor, schematic, stage
from spokelay.schematic import capacitor, mos, nmos, pmos, resistor

SIZING_TABLE = ROOT / "design/classe_pa/sizing_table.toml"
CELLS = ("input_match", "preamplifier", "interstage_match")
SPACE_UM = 2.0

# Values set on the drive bench: the input match onto the gate resistor,
# the two device widths, the 1:32 mirror's reference, the drain feed
# resistor that lowers the drain's DC level for the cascode's rating, and
# the switch gate bias divider. The drain spiral is drawn 10 % above the
# sizing table's, because the feed bypass sits in series with it and the
# tank is centred between the MIM extremes.
INPUT_SERIES_FF    = 600
INPUT_SHUNT_NH     = 5.6
INPUT_OHM          = 650
PREAMP_WIDTH_UM    = 160.0
CASCODE_WIDTH_UM   = 120.0
REFERENCE_OHM      = 6200
REFERENCE_BYPASS_FF = 10000
FEED_OHM           = 30
FEED_BYPASS_FF     = 40000
DRAIN_SCALE        = 1.10
BIAS_UPPER_OHM     = 6200
BIAS_LOWER_OHM     = 5800
GATE_FEED_OHM      = 2000

PORTS = {
    "input_match": [("RFIN", "in"), ("GA", "out"), ("VB", "io"), ("VSS", "io")],
    "preamplifier": [("VDD", "io"), ("EBIAS", "in"), ("GA", "in"), ("VB", "io"), ("GM", "in"),
                     ("PD", "out"), ("VGB", "out"), ("VSS", "io")],
    "interstage_match": [("VDD", "io"), ("PD", "in"), ("G", "out"), ("VGB", "in"),
                         ("VSS", "io")],
}
TITLES = {
    "input_match": "input_match: 50 ohm RFIN to the preamplifier gate",
    "preamplifier": "preamplifier: cascoded lv common source, bias and enable",
    "interstage_match": "interstage_match: preamplifier drain to switch gate, second-harmonic trap",
}


class ChainError(ValueError):
    pass


def spiral(la, lb, inductance, width, current_ma=0.0):
    try:
        w, s, d, turns = inductor.geometry_for(inductance, width, SPACE_UM, current_ma)
    except inductor.InductorError as error:
        raise ChainError(f"no drawable spiral of {inductance:.4g} H: {error}") from None
    return ("inductor2", {"LA": la, "LB": lb, "SUB": "VSS"},
            {"w": w, "s": s, "d": round(d, 2), "turns": turns})


def fingers(width_um, finger_um=5.0):
    return round(width_um / finger_um)


def well(width_um):
    return stage.well_size("sg13_lv_nmos", width_um)


def interstage_values(path=SIZING_TABLE):
    table = files.load_toml(path, ChainError, "sizing table").get("interstage")
    needed = ("trap_inductance_nh", "trap_capacitance_pf", "coupling_pf", "drain_inductance_nh")
    if not table or any(key not in table for key in needed):
        raise ChainError(f"{path}: [interstage] must hold {', '.join(needed)}")
    return {key: table[key] for key in needed}


def parts(interstage):
    """Every part of each cell as (name, model, pins, size)."""
    lvn = "sg13_lv_nmos"
    lvp = "sg13_lv_pmos"
    return {
        "input_match": [
            # high-pass L section onto the gate resistor
            ("C1", *capacitor("RFIN", "GA", ff=INPUT_SERIES_FF)),
            ("L1", *spiral("GA", "VB", INPUT_SHUNT_NH * 1e-9, 20.0)),
            ("R1", *resistor("GA", "VB", INPUT_OHM, w=2.0)),
        ],
        "preamplifier": [
            # common source and cascode, the cascode in its own p-well
            ("M1", *nmos(lvn, "pm", "GA", "VSS", mos(PREAMP_WIDTH_UM, ng=fingers(PREAMP_WIDTH_UM)))),
            ("M2", lvn, {"D": "PD", "G": "GM", "S": "pm", "B": "pm"},
             mos(CASCODE_WIDTH_UM, ng=fingers(CASCODE_WIDTH_UM))),
            ("D1", "isolbox", {"WELL": "pm", "NWELL": "VDD", "SUB": "VSS"},
             {"side": well(CASCODE_WIDTH_UM)}),
            # enable
            ("M3", *pmos(lvp, "ebn", "EBIAS", "VDD", "VDD", mos(2))),
            ("M4", *nmos(lvn, "ebn", "EBIAS", "VSS", mos(1))),
            ("M5", *pmos(lvp, "vs", "ebn", "VDD", "VDD", mos(10, ng=2))),
            # reference and mirror, 1:32
            ("R2", *resistor("vs", "VB", REFERENCE_OHM, w=1.0)),
            ("M6", *nmos(lvn, "VB", "VB", "VSS", mos(5))),
            ("C2", *capacitor("VB", "VSS", ff=REFERENCE_BYPASS_FF)),
            ("M7", *nmos(lvn, "VB", "ebn", "VSS", mos(1))),
            # switch gate bias
            ("R3", *resistor("vs", "VGB", BIAS_UPPER_OHM, w=1.0)),
            ("R4", *resistor("VGB", "VSS", BIAS_LOWER_OHM, w=1.0)),
        ],
        "interstage_match": [
            # drain feed, decoupled below the spiral
            ("R5", *resistor("VDD", "vdf", FEED_OHM, w=10.0)),
            ("C3", *capacitor("vdf", "VSS", ff=FEED_BYPASS_FF)),
            ("L2", *spiral("vdf", "PD", DRAIN_SCALE * interstage["drain_inductance_nh"] * 1e-9,
                           20.0, 10.0)),
            ("C4", *capacitor("PD", "G", ff=round(interstage["coupling_pf"] * 1e3))),
            # second-harmonic trap at the switch gate
            ("L3", *spiral("G", "tm", interstage["trap_inductance_nh"] * 1e-9, 10.0)),
            ("C5", *capacitor("tm", "VSS", ff=round(interstage["trap_capacitance_pf"] * 1e3))),
            # switch gate bias
            ("R6", *resistor("VGB", "G", GATE_FEED_OHM, w=1.0)),
        ],
    }


def spiral_figures(tables):
    """L, R and Q at 2.45 GHz of every spiral of the chain at each corner."""
    rows = []
    for cell in CELLS:
        for name, model, _, size in tables[cell]:
            if model != "inductor2":
                continue
            for corner, values in inductor.CORNERS.items():
                network = inductor.network(size["w"], size["s"], size["d"], size["turns"],
                                           **values)
                rows.append((cell, name, corner, network.figures()))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(HERE), help="folder of the schematics")
    parser.add_argument("--sizing", default=str(SIZING_TABLE))
    parser.add_argument("--spirals", action="store_true",
                        help="print L, R and Q of each spiral at each corner instead")
    args = parser.parse_args(argv)
    try:
        tables = parts(interstage_values(args.sizing))
        if args.spirals:
            for cell, name, corner, figures in spiral_figures(tables):
                print(f"{cell:17s} {name:3s} {corner:8s} L {figures['l_nh']:6.3f} nH  "
                      f"R {figures['r_ohm']:6.3f} ohm  Q {figures['q']:5.2f}")
            return 0
        texts = {cell: schematic.schematic(tables[cell], TITLES[cell] + " (generated by "
                                           "drive_chain.py, do not edit)", PORTS[cell])
                 for cell in CELLS}
    except (ChainError, schematic.GeneratorError) as error:
        print(f"drive_chain: {error}", file=sys.stderr)
        return 1
    for cell, text in texts.items():
        Path(args.out, f"{cell}.sch").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
