# ==============================================================================
# precharge.py   Precharged starts of the stage's steady-state runs
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np

from spokelay import stage, waveform

TABLE     = stage.PROJECT / "benches/precharge.json"
LEVEL     = 100     # periods averaged for each node's level
PROBE     = 200     # periods of the run that finds each node's fall
FALL_FROM = 10      # periods over which the fall is read
FALL_TO   = 40
COMPARED  = 96      # periods over which both forms' figures are read
TOLERANCE_DB     = 0.05
TOLERANCE_V      = 0.005
TOLERANCE_STRESS = 0.003    # of a rating, 5 mV on the 1.5 V and 1.6 V pairs

# sources and source-driven nodes keep their own waves
SKIPPED = {"v(vdd)", "v(en)", "v(drv)", "v(rs)", "v(rfin)"}

# The two forms are compared over their last COMPARED periods, because the
# free-running clock of the lv gate pump moves a figure over 8 periods by up
# to 2.4 mV on the lv gate and 0.08 dB on a reflection near -25 dB from one
# group of periods to the next, in either form alike.
#
# A start from the levels that a cold run settled at still falls at first,
# because the RF swing shares the charge of the gate bypasses as it builds.
# Each node is therefore started above its level by the fall that a probe
# run from the level itself shows over its first periods.


class PrechargeError(ValueError):
    pass


def key(bench, corner, mim_extreme, frequency):
    return f"{bench} {corner} {mim_extreme} {frequency / 1e6:.0f}"


def levels(waves, frequency, start, periods):
    """Average of every node voltage over whole periods from start."""
    found = {}
    for name in waves:
        if name.startswith("v(") and name not in SKIPPED:
            found[name] = float(np.mean(waveform.resample(waves, name, start, periods,
                                                          frequency)))
    if not found:
        raise PrechargeError("the waveform file holds no node voltage")
    return found


def settled_levels(waves, frequency):
    """Levels over the last LEVEL periods of a settled run."""
    stop = waves["time"][-1]
    return levels(waves, frequency, stop - LEVEL / frequency, LEVEL)


def started(level, probe_waves, frequency):
    """Start of each node: its level raised by its fall in the probe run."""
    early = levels(probe_waves, frequency, probe_waves["time"][0] + FALL_FROM / frequency,
                   FALL_TO - FALL_FROM)
    missing = sorted(set(level) - set(early))
    if missing:
        raise PrechargeError(f"the probe run lacks {', '.join(missing[:5])}")
    return {name: 2 * value - early[name] for name, value in level.items()}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def read(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise PrechargeError(f"{path}: precharge table is missing (make precharge)")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PrechargeError(f"{path}: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("levels"), dict):
        raise PrechargeError(f"{path}: needs a levels table")
    return table


def start(bench, corner, mim_extreme, frequency, path=TABLE):
    """Node levels of a precharged start; PrechargeError where none is stored."""
    name = key(bench, corner, mim_extreme, frequency)
    stored = read(path)["levels"].get(name)
    if stored is None:
        raise PrechargeError(f"{path}: no precharge levels for '{name}' (make precharge)")
    if not isinstance(stored, dict) or not stored:
        raise PrechargeError(f"{path}: levels of '{name}' must be a table of nodes")
    for node, level in stored.items():
        if (not isinstance(level, (int, float)) or isinstance(level, bool)
                or not math.isfinite(level)):
            raise PrechargeError(f"{path}: '{name}' {node} = {level!r} is not a finite level")
    misses = read(path).get("misses", {}).get(name)
    if misses is None:
        raise PrechargeError(f"{path}: '{name}' has no comparison with its full form")
    if misses:
        raise PrechargeError(f"{path}: the short form of '{name}' departs from its full form "
                             f"({'; '.join(misses)})")
    return {node: float(level) for node, level in stored.items() if node not in SKIPPED}


def store(entries, generator, path=TABLE):
    """Merge entries {key: (levels, comparison, misses)} into the table."""
    path = Path(path)
    table = read(path) if path.is_file() else {"levels": {}}
    generators = set(table.get("generated_by", [])) | {generator}
    table["generated_by"] = sorted(generators)
    for part in ("comparison", "misses"):
        table.setdefault(part, {})
    for name, (found, comparison, misses) in sorted(entries.items()):
        table["levels"][name] = {node: round(level, 6) for node, level in found.items()}
        table["comparison"][name] = comparison
        table["misses"][name] = misses
    for part in ("levels", "comparison", "misses"):
        table[part] = dict(sorted(table[part].items()))
    path.write_text(json.dumps(table, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Full and short forms
# ------------------------------------------------------------------------------

def compare(full, short, decibels=(), volts=(), ratios=()):
    """Each figure of both forms with its difference; the misses past tolerance."""
    rows, misses = {}, []
    for names, tolerance, unit in ((decibels, TOLERANCE_DB, "dB"), (volts, TOLERANCE_V, "V"),
                                   (ratios, TOLERANCE_STRESS, "")):
        for name in names:
            if name not in full or name not in short:
                raise PrechargeError(f"figure {name} is missing from a form")
            difference = short[name] - full[name]
            rows[name] = [full[name], short[name], difference]
            if not abs(difference) <= tolerance:
                misses.append(f"{name} {difference:+.4f} {unit} past {tolerance:g}".rstrip())
    return rows, misses


def report(rows, generator, path=TABLE):
    """Rows of precharge runs into the table, each comparison printed; 1 where
    a run failed or a short form departs from its full form."""
    failed = False
    entries = {}
    for row in rows:
        if "error" in row:
            print(f"{row['corner']:15s} {row['mim']:9s} error: {row['error']}")
            failed = True
            continue
        entries[row["key"]] = (row["levels"], row["comparison"], row["misses"])
        figures = "  ".join(f"{name} {full:.4f} / {short:.4f} ({difference:+.4f})"
                            for name, (full, short, difference) in row["comparison"].items())
        print(f"{row['key']:28s} full / short  {figures}"
              + (f"  MISS {'; '.join(row['misses'])}" if row["misses"] else ""))
        failed = failed or bool(row["misses"])
    if entries:
        store(entries, generator, path)
    return 1 if failed else 0
