# ==============================================================================
# netcheck.py   Sanity check of a netlisted schematic
# ==============================================================================

import re
import sys
from pathlib import Path


class NetlistError(ValueError):
    pass


def check(path, cell):
    """A netlist must hold one .subckt of the cell, its .ends and a device."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: netlist is missing")
    text = path.read_text()
    heads = re.findall(rf"^\.subckt\s+{re.escape(cell)}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if len(heads) != 1:
        raise NetlistError(f"{path}: expected one '.subckt {cell}' line, found {len(heads)}")
    if not heads[0].split():
        raise NetlistError(f"{path}: .subckt {cell} has no ports")
    if not re.search(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{path}: .ends is missing")
    devices = [line for line in text.splitlines() if re.match(r"^[xXmMrRcClL]\S*\s", line)]
    if not devices:
        raise NetlistError(f"{path}: no device in the netlist")
    return heads[0].split()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m spokelay.netcheck NETLIST CELL", file=sys.stderr)
        return 2
    try:
        ports = check(argv[0], argv[1])
    except NetlistError as error:
        print(f"netcheck: {error}", file=sys.stderr)
        return 1
    print(f"netcheck: {argv[0]} {argv[1]} ports {' '.join(ports)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
