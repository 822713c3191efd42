# ==============================================================================
# test_netcheck.py   Netlist sanity check
# ==============================================================================

import pytest

from spokelay import netcheck

GOOD = """** sch_path: x
.subckt cell D G S
XM1 D G S S sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_good_netlist(tmp_path):
    assert netcheck.check(write(tmp_path, GOOD), "cell") == ["D", "G", "S"]


def test_missing_file(tmp_path):
    with pytest.raises(netcheck.NetlistError, match="missing"):
        netcheck.check(tmp_path / "none.spice", "cell")


def test_commented_subckt_fails(tmp_path):
    with pytest.raises(netcheck.NetlistError, match="one '.subckt cell'"):
        netcheck.check(write(tmp_path, GOOD.replace(".subckt", "**.subckt")), "cell")


def test_missing_ends_fails(tmp_path):
    with pytest.raises(netcheck.NetlistError, match=".ends"):
        netcheck.check(write(tmp_path, GOOD.replace(".ends", "")), "cell")


def test_no_device_fails(tmp_path):
    with pytest.raises(netcheck.NetlistError, match="no device"):
        netcheck.check(write(tmp_path, GOOD.replace("XM1", "*XM1")), "cell")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(netcheck.NetlistError):
        netcheck.check(write(tmp_path, "\x00\x01garbage\n"), "cell")


def test_cli_exit_codes(tmp_path):
    assert netcheck.main([str(write(tmp_path, GOOD)), "cell"]) == 0
    assert netcheck.main([str(tmp_path / "none.spice"), "cell"]) == 1
