# ==============================================================================
# kit.py   SG13G2 layers, drawing rules and metal current limits
# ==============================================================================

import os
from pathlib import Path

KIT = "ihp-sg13g2"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"{path} does not exist; PDK_ROOT must hold {KIT}")
    return path


def tool_env(home, **settings):
    """Environment of a kit tool, HOME set to home where it has none: Magic
    crashes without one, as under env -i."""
    env = dict(os.environ, **settings)
    env.setdefault("HOME", str(home))
    return env


# ------------------------------------------------------------------------------
# GDS layers (layer, datatype)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":      (126, 0),
    "TopMetal1.pin":  (126, 2),
    "TopMetal1.text": (126, 25),
    "TopVia2":        (133, 0),
    "TopMetal2":      (134, 0),
    "TopMetal2.pin":  (134, 2),
    "TopMetal2.text": (134, 25),
    "PWell.block":    (46, 21),
    "IND":            (27, 0),
    "IND.pin":        (27, 2),
    "IND.text":       (27, 25),
    "TEXT":           (63, 0),
    "Recog.diode":    (99, 31),
    "NoRCX":          (148, 0),
    "MIM":            (36, 0),
    "Vmim":           (129, 0),
}

# fill blockage drawn over passive devices
NOFILL = {
    "Activ": (1, 23), "GatPoly": (5, 23), "Metal1": (8, 23), "Metal2": (10, 23),
    "Metal3": (30, 23), "Metal4": (50, 23), "Metal5": (67, 23),
    "TopMetal1": (126, 23), "TopMetal2": (134, 23),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# via below each metal, counted from Metal2 up
VIA_BELOW = {
    "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3",
    "Metal5": "Via4", "TopMetal1": "TopVia1",
}

# ------------------------------------------------------------------------------
# Drawing rules (um), SG13G2 Layout Rules
# ------------------------------------------------------------------------------

# metal width, space and via enclosure, sections 5.16 to 5.23
METAL_RULES = {
    "Metal1":    {"width": 0.16, "space": 0.18, "wide_space": 0.22},
    "Metal2":    {"width": 0.20, "space": 0.21, "wide_space": 0.24},
    "Metal3":    {"width": 0.20, "space": 0.21, "wide_space": 0.24},
    "Metal4":    {"width": 0.20, "space": 0.21, "wide_space": 0.24},
    "Metal5":    {"width": 0.20, "space": 0.21, "wide_space": 0.24},
    "TopMetal1": {"width": 1.64, "space": 1.64, "wide_space": 1.64},
    "TopMetal2": {"width": 2.00, "space": 2.00, "wide_space": 2.00},
}

# widest line drawn without slits, Slt.c
SLIT_FREE_WIDTH = 30.0

# cut size, space in a large array, and enclosure by the metals around it
VIA_RULES = {
    "Cont":    {"size": 0.16, "space": 0.20, "below": 0.07, "above": 0.05},
    "Via1":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via2":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via3":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "Via4":    {"size": 0.19, "space": 0.29, "below": 0.05, "above": 0.05},
    "TopVia1": {"size": 0.42, "space": 0.42, "below": 0.10, "above": 0.42},
    "TopVia2": {"size": 0.90, "space": 1.06, "below": 0.50, "above": 0.50},
}

# ThickGateOx extension over Activ, TGO.a
TGO_EXTENSION = 0.27


# ------------------------------------------------------------------------------
# DC current limits, SG13G2 Process Specification section 2.15
# ------------------------------------------------------------------------------
# 11 years at 105 C. A narrow line has a fixed limit up to the width given,
# a wider one a limit per um of width.

CURRENT_RULES = {
    "Metal1":    {"narrow_ma": 0.36, "narrow_to_um": 0.36, "ma_per_um": 1.0},
    "Metal2":    {"narrow_ma": 0.60, "narrow_to_um": 0.30, "ma_per_um": 2.0},
    "Metal3":    {"narrow_ma": 0.60, "narrow_to_um": 0.30, "ma_per_um": 2.0},
    "Metal4":    {"narrow_ma": 0.60, "narrow_to_um": 0.30, "ma_per_um": 2.0},
    "Metal5":    {"narrow_ma": 0.60, "narrow_to_um": 0.30, "ma_per_um": 2.0},
    "TopMetal1": {"narrow_ma": None, "narrow_to_um": 0.0,  "ma_per_um": 15.0},
    "TopMetal2": {"narrow_ma": None, "narrow_to_um": 0.0,  "ma_per_um": 16.0},
}

CUT_CURRENT_MA = {
    "Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
    "TopVia1": 1.4, "TopVia2": 10.0,
}


def line_limit_ma(metal, width_um):
    """DC current limit of one line of a metal at a drawn width."""
    if metal not in CURRENT_RULES:
        raise KitError(f"no current rule for layer '{metal}'")
    if width_um < METAL_RULES.get(metal, {"width": 0.0})["width"] - 1e-9:
        raise KitError(f"{metal} line of {width_um:.3f} um is under the minimum width")
    rule = CURRENT_RULES[metal]
    if rule["narrow_ma"] is not None and width_um <= rule["narrow_to_um"] + 1e-9:
        return rule["narrow_ma"]
    return rule["ma_per_um"] * width_um


def width_for_current(metal, current_ma):
    """Smallest drawn width of a metal line that carries current_ma."""
    rule = CURRENT_RULES[metal]
    minimum = METAL_RULES[metal]["width"]
    if rule["narrow_ma"] is not None and current_ma <= rule["narrow_ma"]:
        return minimum
    width = max(minimum, current_ma / rule["ma_per_um"], rule["narrow_to_um"] + 0.005)
    return snap_up(width)


def cuts_for_current(cut, current_ma):
    return max(1, int(-(-current_ma // CUT_CURRENT_MA[cut])))


# ------------------------------------------------------------------------------
# Sheet resistance (ohm/sq), SG13G2 Process Specification sections 2.7 and 2.13
# ------------------------------------------------------------------------------
# Typical values. GatPoly is the salicided n+ poly of the Rsil resistor.

SHEET_OHM = {
    "GatPoly":   7.0,
    "Metal1":    0.110,
    "Metal2":    0.088,
    "Metal3":    0.088,
    "Metal4":    0.088,
    "Metal5":    0.088,
    "TopMetal1": 0.018,
    "TopMetal2": 0.011,
}


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = int(steps)
    if steps - whole > 1e-6:
        whole += 1
    return round(whole * GRID, 6)
