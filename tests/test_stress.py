# ==============================================================================
# test_stress.py   MOS ratings, netlist devices and terminal-pair stress
# ==============================================================================

import re
import shutil
from pathlib import Path

import pytest

from spokelay import spice, stress

CASES = Path(__file__).resolve().parent / "cases"

# SG13G2 ratings of the specification, section 2.3 (VGS VGD VGB VDS VDB VSB)
SPECIFICATION = {
    "sg13_lv_nmos": (1.6, 1.6, 1.6, 1.5, 1.6, 1.6),
    "sg13_hv_nmos": (3.0, 3.0, 3.0, 3.0, 1.6, 1.6),
}

LENGTH = {"sg13_lv_nmos": "0.13u", "sg13_hv_nmos": "0.45u",
          "sg13_lv_pmos": "0.13u", "sg13_hv_pmos": "0.45u"}

PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")


def write_netlist(tmp_path, lines, name="bench.sp"):
    path = tmp_path / name
    path.write_text("* stress test bench\n" + "\n".join(lines) + "\n.end\n")
    return path


def mos(name, nodes, model):
    return f"{name} {nodes} {model} w=1u l={LENGTH[model]} ng=1 m=1"


def write_waves(tmp_path, columns, name="waves.txt"):
    """columns: {vector: [values]}, sampled 1 ps apart."""
    names = list(columns)
    count = len(columns[names[0]])
    rows = [" time " + " ".join(names)]
    for index in range(count):
        rows.append(f" {index * 1e-12:.6e} " + " ".join(f"{columns[n][index]:.9e}" for n in names))
    path = tmp_path / name
    path.write_text("\n".join(rows) + "\n")
    return path


def kit_copy(tmp_path):
    folder = tmp_path / "models"
    shutil.copytree(stress.model_folder(), folder)
    return folder


def card_text_limits(device):
    """Ratings searched out of the card text, without the reader.

    Each limit is the least over the dc and rf cards, and VDS_MAX is lowered
    to the least header of the corner file and above each card."""
    family = device.split("_")[1]
    folder = stress.model_folder()
    text = (folder / f"sg13g2_mos{family}_parm.lib").read_text()
    header = re.compile(r"Maximum drain-source voltage:\s*([0-9.]+)")
    headers = [float(v) for v in header.findall((folder / f"cornerMOS{family}.lib").read_text())]
    limits = {}
    for suffix in ("_psp ", "_psp_rf "):
        start = text.index(".model " + device.replace("sg13_", "sg13g2_") + suffix)
        end = text.find(".model", start + 1)
        card = text[start:] if end < 0 else text[start:end]
        headers.append(float(header.findall(text[:start])[-1]))
        for pair, key in stress.CARD_LIMITS.items():
            value = float(re.search(rf"\b{key}\s*=\s*([0-9.]+)\s", card).group(1))
            limits[pair] = min(value, limits.get(pair, value))
    limits["ds"] = min(limits["ds"], min(headers))
    return limits


def replace_in_card(path, card, old, new):
    text = path.read_text()
    start = text.index(f".model {card} ")
    at = text.index(old, start)
    path.write_text(text[:at] + new + text[at + len(old):])


# ------------------------------------------------------------------------------
# Ratings read from the kit
# ------------------------------------------------------------------------------

def test_rating_table_matches_the_specification():
    table = stress.rating_table()
    for device, values in SPECIFICATION.items():
        assert tuple(table[device][pair] for pair in stress.PAIRS) == pytest.approx(values)


def test_header_sets_the_lv_drain_source_rating(tmp_path):
    folder = kit_copy(tmp_path)
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib"):
        path = folder / name
        path.write_text(path.read_text().replace("drain-source voltage:         1.5",
                                                 "drain-source voltage:         1.7"))
    assert stress.ratings("sg13_lv_nmos", folder)["ds"] == pytest.approx(1.6)


@pytest.mark.parametrize("device", PMOS)
def test_pmos_ratings_match_the_card_text(device):
    assert stress.ratings(device) == pytest.approx(card_text_limits(device))
    assert stress.rating_table()[device] == pytest.approx(card_text_limits(device))


def test_lv_pmos_header_is_tighter_than_its_card():
    limits = card_text_limits("sg13_lv_pmos")
    assert limits["ds"] < min(limits[pair] for pair in stress.PAIRS if pair != "ds")
    assert stress.ratings("sg13_lv_pmos")["ds"] == pytest.approx(limits["ds"])


def test_header_above_the_pmos_card_sets_its_rating(tmp_path):
    # only the header above the lv PMOS cards drops, so the NMOS keeps 1.5 V
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moslv_parm.lib"
    text = path.read_text()
    stated = "drain-source voltage:         1.5"
    header = text.rindex(stated, 0, text.index(".model sg13g2_lv_pmos_psp "))
    path.write_text(text[:header] + stated.replace("1.5", "1.4") + text[header + len(stated):])
    assert stress.ratings("sg13_lv_pmos", folder)["ds"] == pytest.approx(1.4)
    assert stress.ratings("sg13_lv_nmos", folder)["ds"] == pytest.approx(1.5)


def test_pmos_card_sets_the_rating_under_a_higher_header(tmp_path):
    folder = kit_copy(tmp_path)
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib"):
        path = folder / name
        path.write_text(path.read_text().replace("drain-source voltage:         1.5",
                                                 "drain-source voltage:         1.7"))
    assert stress.ratings("sg13_lv_pmos", folder)["ds"] == pytest.approx(1.6)
    assert stress.ratings("sg13_hv_pmos", folder)["ds"] == pytest.approx(3.0)


def test_disagreeing_cards_give_the_least(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moshv_parm.lib"
    text = path.read_text()
    card = text.index(".model sg13g2_hv_nmos_psp_rf")
    limit = text.index("VDB_MAX = 1.6", card)
    path.write_text(text[:limit] + "VDB_MAX = 1.2" + text[limit + len("VDB_MAX = 1.6"):])
    assert stress.ratings("sg13_hv_nmos", folder)["db"] == pytest.approx(1.2)
    assert stress.ratings("sg13_hv_nmos", folder)["sb"] == pytest.approx(1.6)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(stress.StressError, match="PDK_ROOT is not set"):
        stress.ratings("sg13_lv_nmos")


def test_wrong_kit_fails():
    with pytest.raises(stress.StressError, match="nokit"):
        stress.model_folder("nokit")


def test_missing_model_file_fails(tmp_path):
    folder = kit_copy(tmp_path)
    (folder / "sg13g2_moshv_parm.lib").unlink()
    with pytest.raises(stress.StressError, match="model file is missing"):
        stress.ratings("sg13_hv_nmos", folder)


def test_device_without_a_card_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moslv_parm.lib"
    path.write_text(path.read_text().replace(".model sg13g2_lv_nmos_psp_rf ", ".model other_rf "))
    with pytest.raises(stress.StressError, match="no .model card sg13g2_lv_nmos_psp_rf"):
        stress.ratings("sg13_lv_nmos", folder)


@pytest.mark.parametrize("device, card", [
    ("sg13_lv_pmos", "sg13g2_lv_pmos_psp"),
    ("sg13_lv_pmos", "sg13g2_lv_pmos_psp_rf"),
    ("sg13_hv_pmos", "sg13g2_hv_pmos_psp"),
    ("sg13_hv_pmos", "sg13g2_hv_pmos_psp_rf"),
])
def test_pmos_without_a_card_fails(tmp_path, device, card):
    folder = kit_copy(tmp_path)
    path = folder / f"sg13g2_mos{device.split('_')[1]}_parm.lib"
    path.write_text(path.read_text().replace(f".model {card} ", ".model other "))
    with pytest.raises(stress.StressError, match=f"no .model card {card} for {device}"):
        stress.ratings(device, folder)


@pytest.mark.parametrize("value, message", [
    ("1.6.0", "not a number"),
    ("1,6", "not a number"),
    ("'1.6'", "not a number"),
    ("0", "VGB_MAX = 0.0"),
    ("-1.6", "VGB_MAX = -1.6"),
])
def test_garbled_pmos_limit_fails(tmp_path, value, message):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moshv_parm.lib"
    replace_in_card(path, "sg13g2_hv_pmos_psp_rf", "VGB_MAX = 3.0", f"VGB_MAX = {value}")
    with pytest.raises(stress.StressError, match=re.escape(message)):
        stress.ratings("sg13_hv_pmos", folder)
    assert stress.ratings("sg13_hv_nmos", folder)["gb"] == pytest.approx(3.0)


def test_pmos_card_without_a_limit_fails(tmp_path):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moslv_parm.lib"
    replace_in_card(path, "sg13g2_lv_pmos_psp", "VSB_MAX", "XVSB_MAX")
    with pytest.raises(stress.StressError, match="card sg13g2_lv_pmos_psp has no VSB_MAX"):
        stress.ratings("sg13_lv_pmos", folder)


def test_device_without_a_subcircuit_fails(tmp_path):
    folder = kit_copy(tmp_path)
    for name in ("sg13g2_moslv_mod.lib", "sg13g2_moslv_mod_mismatch.lib"):
        path = folder / name
        path.write_text(path.read_text().replace(".subckt sg13_lv_nmos ", ".subckt other_nmos "))
    with pytest.raises(stress.StressError, match="no subcircuit of sg13_lv_nmos"):
        stress.ratings("sg13_lv_nmos", folder)


@pytest.mark.parametrize("key", stress.CARD_LIMITS.values())
def test_card_without_a_limit_fails(tmp_path, key):
    folder = kit_copy(tmp_path)
    path = folder / "sg13g2_moshv_parm.lib"
    text = path.read_text()
    card = text.index(".model sg13g2_hv_nmos_psp ")
    limit = text.index(key, card)
    path.write_text(text[:limit] + "X" + text[limit:])
    with pytest.raises(stress.StressError, match=f"has no {key}"):
        stress.ratings("sg13_hv_nmos", folder)


def test_missing_header_fails(tmp_path):
    folder = kit_copy(tmp_path)
    for name in ("cornerMOSlv.lib", "sg13g2_moslv_parm.lib"):
        path = folder / name
        path.write_text(path.read_text().replace("Maximum drain-source", "Drain-source"))
    with pytest.raises(stress.StressError, match="no 'Maximum drain-source voltage' header"):
        stress.ratings("sg13_lv_nmos", folder)


@pytest.mark.parametrize("device", ["sg13_lv_pmos2", "rfpmos", "nmoscl_2", "nmos_x"])
def test_unknown_device_fails(device):
    with pytest.raises(stress.StressError, match="no rating for device"):
        stress.ratings(device)


# ------------------------------------------------------------------------------
# Devices from a netlist
# ------------------------------------------------------------------------------

TWO_LEVEL = [
    ("xdut.x1.xm1", "sg13_lv_nmos", "xdut.x1.mid", "g", "0", "0"),
    ("xdut.x1.xm2", "sg13_hv_nmos", "d", "gc", "xdut.x1.mid", "xdut.x1.mid"),
    ("xdut.x2.xm1", "sg13_lv_nmos", "xdut.x2.mid", "g", "0", "0"),
    ("xdut.x2.xm2", "sg13_hv_nmos", "d", "gc", "xdut.x2.mid", "xdut.x2.mid"),
    ("xdut.xm3",    "sg13_lv_nmos", "xdut.bias", "xdut.bias", "0", "0"),
]


def as_tuples(found):
    return [(d.name, d.model, d.drain, d.gate, d.source, d.body) for d in found]


def test_two_level_names():
    found = stress.devices(CASES / "stress_two_level.spice", "xdut.", {"VSS": "0"})
    assert as_tuples(found) == TWO_LEVEL


def test_prefix_without_dot_and_unmapped_port():
    found = stress.devices(CASES / "stress_two_level.spice", "xdut")
    assert found[0].source == "vss" and found[4].name == "xdut.xm3"


def test_bench_with_include_gives_the_same_names():
    assert as_tuples(stress.devices(CASES / "stress_bench.sp")) == TWO_LEVEL


def test_flat_extracted_names():
    found = stress.devices(CASES / "stress_flat_extracted.spice", "xdut.", {"VSS": "0"})
    assert as_tuples(found) == [
        ("xdut.x0", "sg13_lv_nmos", "xdut.mid__w_1t1", "xdut.g__label2xt5",
         "xdut.vss__label1xt7", "xdut.vss__label1xt8"),
        ("xdut.x1", "sg13_hv_nmos", "xdut.d__label0xt3", "xdut.gc__label3xt4",
         "xdut.mid__w_1t2", "xdut.mid__w_1t3"),
    ]


@pytest.mark.parametrize("ports, vdd", [({"VSS": "0"}, "vdd"), ({"VSS": "0", "VDD": "vdd_io"}, "vdd_io")])
def test_pmos_cell_names(ports, vdd):
    found = stress.devices(CASES / "stress_pmos_cell.spice", "xdut.", ports)
    assert as_tuples(found) == [
        ("xdut.xm1", "sg13_lv_pmos", "xdut.enb", "en", vdd, vdd),
        ("xdut.xm2", "sg13_lv_nmos", "xdut.enb", "en", "0", "0"),
        ("xdut.xm3", "sg13_hv_pmos", "gc", "xdut.enb", "xdut.top", vdd),
        ("xdut.xm4", "sg13_hv_nmos", "gc", "xdut.enb", "0", "0"),
    ]


def test_pmos_body_on_a_global_node(tmp_path):
    lines = [".global vdd", "xa out in cell", ".subckt cell y a",
             "xm1 y a vdd vdd sg13_hv_pmos w=1u l=0.45u", ".ends"]
    found = stress.devices(write_netlist(tmp_path, lines))
    assert as_tuples(found) == [("xa.xm1", "sg13_hv_pmos", "out", "in", "vdd", "vdd")]


def test_saved_vectors_leave_out_ground():
    vectors = stress.saved_vectors(CASES / "stress_two_level.spice", "xdut.", {"VSS": "0"})
    assert vectors == ["v(xdut.x1.mid)", "v(g)", "v(d)", "v(gc)", "v(xdut.x2.mid)", "v(xdut.bias)"]


def test_netlist_without_mos_fails():
    with pytest.raises(stress.StressError, match="no sg13_lv_nmos or sg13_hv_nmos"):
        stress.devices(CASES / "stress_no_mos.spice")


@pytest.mark.parametrize("lines, message", [
    (["xm1 d g 0 sg13_lv_nmos w=1u l=0.13u"], "needs nodes d g s b"),
    (["xm1 d g vdd sg13_lv_pmos w=1u l=0.13u"], "needs nodes d g s b"),
    (["xc1 vdd 0 nmoscl_2 m=1"], "no rating is read for nmoscl_2"),
    (["xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u", "xm2 d g vdd vdd sg13_lv_pmos2 w=1u l=0.13u"],
     "no rating for device 'sg13_lv_pmos2'"),
    (["xm1 d g vdd vdd rfpmos w=1u l=0.13u"], "no rating for device 'rfpmos'"),
    (["M1 d g vdd vdd sg13_lv_pmos w=1u l=0.13u"], "read only as X instances"),
    (["MXM1 d g 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1"], "read only as X instances"),
    (["+ w=1u"], "continuation line"),
    ([".include absent.spice", "xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u"], "netlist is missing"),
    ([".subckt cell a", "xm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u"], "has no .ends"),
    (["xa a b cell", ".subckt cell a", "xm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u", ".ends"],
     "2 nodes for the 1 ports"),
])
def test_garbled_netlist_fails(tmp_path, lines, message):
    with pytest.raises(stress.StressError, match=message):
        stress.devices(write_netlist(tmp_path, lines))


def test_cell_with_two_tops_fails(tmp_path):
    lines = [".subckt one a", "xm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u", ".ends",
             ".subckt two a", "xm1 a a 0 0 sg13_lv_nmos w=1u l=0.13u", ".ends"]
    with pytest.raises(stress.StressError, match="expected one top subcircuit, found 2"):
        stress.devices(write_netlist(tmp_path, lines))


def test_unknown_port_fails():
    with pytest.raises(stress.StressError, match="has no port vdd"):
        stress.devices(CASES / "stress_two_level.spice", "xdut.", {"VDD": "vdd"})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(stress.StressError, match="netlist is missing"):
        stress.devices(tmp_path / "none.spice")


# ------------------------------------------------------------------------------
# Stress from waveforms
# ------------------------------------------------------------------------------

def one_device(tmp_path, model):
    return write_netlist(tmp_path, [mos("xm1", "d g s b", model)])


def pair_case(tmp_path, model, pair, volts):
    """The pair's first terminal peaks at volts over its second, the other
    two terminals sit halfway, so every other pair sees half as much."""
    level = {terminal: volts / 2 for terminal in "dgsb"}
    level[pair[0]] = volts
    level[pair[1]] = 0.0
    columns = {f"v({t})": [0.0, level[t], 0.2 * level[t]] for t in "dgsb"}
    return stress.stress(one_device(tmp_path, model), write_waves(tmp_path, columns))


@pytest.mark.parametrize("model", list(SPECIFICATION))
@pytest.mark.parametrize("pair", stress.PAIRS)
@pytest.mark.parametrize("factor", [0.995, 1.005])
def test_just_under_and_over_each_limit(tmp_path, model, pair, factor):
    rating = SPECIFICATION[model][stress.PAIRS.index(pair)]
    highest = pair_case(tmp_path, model, pair, factor * rating)
    assert highest.pair == pair and highest.device.name == "xm1"
    assert highest.rating == pytest.approx(rating)
    assert highest.ratio == pytest.approx(factor, rel=1e-6)
    assert (highest.ratio > 1.0) == (factor > 1.0)


@pytest.mark.parametrize("model", PMOS)
@pytest.mark.parametrize("pair", stress.PAIRS)
@pytest.mark.parametrize("offset", [-0.003, 0.003])
def test_pmos_just_inside_and_past_each_limit(tmp_path, model, pair, offset):
    rating = card_text_limits(model)[pair]
    highest = pair_case(tmp_path, model, pair, -(rating + offset))
    assert highest.pair == pair and highest.device.model == model
    assert highest.signed == pytest.approx(-(rating + offset))
    assert highest.ratio == pytest.approx((rating + offset) / rating, rel=1e-6)
    assert (highest.ratio > 1.0) == (offset > 0)


@pytest.mark.parametrize("order", ["nmos first", "pmos first"])
@pytest.mark.parametrize("higher", ["xn", "xp"])
def test_worst_of_nmos_and_pmos_whichever_comes_first(tmp_path, order, higher):
    # xn drain to source against 1.5 V, xp drain to body against 1.6 V, with
    # the PMOS source and body on p and its drain and gate at 0 V
    lines = [mos("xn", "a 0 0 0", "sg13_lv_nmos"), mos("xp", "0 0 p p", "sg13_hv_pmos")]
    if order == "pmos first":
        lines.reverse()
    n_peak, p_peak = (1.2, 1.12) if higher == "xn" else (1.05, 1.44)
    waves = write_waves(tmp_path, {"v(a)": [0, n_peak], "v(p)": [0, p_peak]})
    highest = stress.stress(write_netlist(tmp_path, lines), waves)
    assert highest.device.name == higher
    if higher == "xn":
        assert highest.pair == "ds" and highest.ratio == pytest.approx(1.2 / 1.5)
    else:
        assert highest.pair == "db" and highest.signed == pytest.approx(-1.44)
        assert highest.ratio == pytest.approx(1.44 / card_text_limits("sg13_hv_pmos")["db"])


@pytest.mark.parametrize("order", ["lv first", "hv first"])
@pytest.mark.parametrize("higher", ["xlv", "xhv"])
def test_worst_device_whichever_comes_first(tmp_path, order, higher):
    # xlv drain to source against 1.5 V, xhv drain to body against 1.6 V
    lines = [mos("xlv", "a 0 0 0", "sg13_lv_nmos"), mos("xhv", "c 0 0 e", "sg13_hv_nmos")]
    if order == "hv first":
        lines.reverse()
    lv_peak, hv_peak = (1.2, 1.12) if higher == "xlv" else (1.05, 1.44)
    waves = write_waves(tmp_path, {"v(a)": [0, lv_peak], "v(c)": [0, hv_peak], "v(e)": [0, 0]})
    highest = stress.stress(write_netlist(tmp_path, lines), waves)
    assert highest.device.name == higher
    expected = 1.2 / 1.5 if higher == "xlv" else 1.44 / 1.6
    assert highest.ratio == pytest.approx(expected)
    assert highest.pair == ("ds" if higher == "xlv" else "db")


@pytest.mark.parametrize("drain, body, gate, pair, ratio", [
    (1.2, 1.0, 0.6, "ds", 1.2 / 1.5),
    (1.0, 1.4, 0.7, "sb", 1.4 / 1.6),
])
def test_worst_pair_either_way(tmp_path, drain, body, gate, pair, ratio):
    # source at 0 V, so ds and sb trade places and the other pairs stay lower
    netlist = one_device(tmp_path, "sg13_lv_nmos")
    waves = write_waves(tmp_path, {"v(d)": [0, drain], "v(g)": [0, gate],
                                   "v(s)": [0, 0], "v(b)": [0, body]})
    highest = stress.stress(netlist, waves)
    assert highest.pair == pair
    assert highest.ratio == pytest.approx(ratio)


@pytest.mark.parametrize("pair", stress.PAIRS)
@pytest.mark.parametrize("carrier", [0, 1])
def test_sense_of_each_pair(tmp_path, pair, carrier):
    # one terminal swings +0.5 V and -1.2 V, the rest stay at 0 V
    netlist = one_device(tmp_path, "sg13_lv_nmos")
    columns = {f"v({t})": [0.0, 0.0, 0.0] for t in "dgsb"}
    columns[f"v({pair[carrier]})"] = [0.0, 0.5, -1.2]
    rows = stress.peaks(stress.devices(netlist), stress.read_wrdata(write_waves(tmp_path, columns)))
    row = next(r for r in rows if r.pair == pair)
    assert row.peak == pytest.approx(1.2)
    assert row.signed == pytest.approx(-1.2 if carrier == 0 else 1.2)


def test_start_leaves_out_the_start_up(tmp_path):
    netlist = one_device(tmp_path, "sg13_lv_nmos")
    columns = {"v(d)": [2.0, 0.9, 1.2, 0.3], "v(g)": [0, 0, 0, 0],
               "v(s)": [0, 0, 0, 0], "v(b)": [0, 0, 0, 0]}
    waves = write_waves(tmp_path, columns)
    assert stress.stress(netlist, waves).ratio == pytest.approx(2.0 / 1.5)
    assert stress.stress(netlist, waves, start=1e-12).ratio == pytest.approx(1.2 / 1.5)
    with pytest.raises(stress.StressError, match="no sample at or after"):
        stress.stress(netlist, waves, start=1e-9)


def test_ground_needs_no_column(tmp_path):
    netlist = write_netlist(tmp_path, [mos("xm1", "d g 0 0", "sg13_lv_nmos")])
    waves = write_waves(tmp_path, {"v(d)": [0, 0.75], "v(g)": [0, 0.8]})
    assert stress.stress(netlist, waves).ratio == pytest.approx(0.5)


def test_missing_node_fails(tmp_path):
    netlist = one_device(tmp_path, "sg13_lv_nmos")
    waves = write_waves(tmp_path, {"v(d)": [0, 1], "v(g)": [0, 1], "v(s)": [0, 0]})
    with pytest.raises(stress.StressError, match="node b is not in the waveform file"):
        stress.stress(netlist, waves)


@pytest.mark.parametrize("text", ["", "time v(d)\n0 1\n1e-12 oops\n", "v(d) time\n1 0\n2 1\n"])
def test_garbled_waveform_fails(tmp_path, text):
    netlist = one_device(tmp_path, "sg13_lv_nmos")
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(stress.StressError):
        stress.stress(netlist, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*\w+\s*=\s*[-+0-9.eE]+\s*$")


def test_cli_prints_one_figure(tmp_path, capsys):
    netlist = one_device(tmp_path, "sg13_hv_nmos")
    waves = write_waves(tmp_path, {"v(d)": [0, 0.8], "v(g)": [0, 0], "v(s)": [0, 0], "v(b)": [0, 0]})
    assert stress.main([str(netlist), str(waves)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line for line in lines if FIGURE.match(line)] == ["stress_ratio = 0.5000"]
    assert len(lines) == 2 and "xm1" in lines[1] and "drain to body" in lines[1]


def test_cli_port_map_and_start(tmp_path, capsys):
    columns = {"v(xdut.x1.mid)": [1.5, 0.6], "v(xdut.x2.mid)": [0, 0.6], "v(xdut.bias)": [0, 0.7],
               "v(g)": [0, 0], "v(d)": [0, 1.2], "v(gc)": [0, 1.8]}
    waves = write_waves(tmp_path, columns)
    argv = [str(CASES / "stress_two_level.spice"), str(waves), "--prefix", "xdut.",
            "--port", "VSS=0", "--start", "1e-12"]
    assert stress.main(argv) == 0
    assert capsys.readouterr().out.splitlines()[0] == f"stress_ratio = {0.7 / 1.5:.4f}"


@pytest.mark.parametrize("case", ["missing node", "bad port", "missing file"])
def test_cli_error_prints_no_figure(tmp_path, capsys, case):
    netlist = one_device(tmp_path, "sg13_lv_nmos")
    waves = write_waves(tmp_path, {"v(d)": [0, 1], "v(g)": [0, 1]})
    argv = {"missing node": [str(netlist), str(waves)],
            "bad port": [str(netlist), str(waves), "--port", "VSS"],
            "missing file": [str(netlist), str(tmp_path / "none.txt")]}[case]
    assert stress.main(argv) != 0
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("stress: ")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_deck(tmp_path, deck, extra=()):
    folder = tmp_path / "run"
    folder.mkdir()
    for name in (deck, *extra):
        shutil.copy(CASES / name, folder / name)
    spice.run(deck, folder, timeout=300)
    return folder


def test_driven_lv_device_against_hand_value(tmp_path):
    # v(g) = 0.45 - 0.6 sin(wt) and v(d) = 0.7 + 0.6 sin(wt), source and body at 0.
    # v(g) - v(d) = -0.25 - 1.2 sin(wt) peaks at -1.45 V, so the ratio is
    # 1.45 / 1.6 = 0.906. The next pairs are ds at 1.3 / 1.5 = 0.867 and
    # gs at 1.05 / 1.6 = 0.656, so a swapped pair or a factor of 2 misses by
    # more than 4 %.
    deck = CASES / "stress_lv_sines.sp"
    assert stress.saved_vectors(deck) == ["v(d)", "v(g)"]
    folder = run_deck(tmp_path, "stress_lv_sines.sp")
    highest = stress.stress(deck, folder / "stress_lv_sines.txt")
    assert highest.pair == "gd" and highest.signed < 0
    assert highest.ratio == pytest.approx(1.45 / 1.6, rel=0.01)


def test_ngspice_resolves_every_saved_vector(tmp_path):
    # the bench writes the reader's vector list, and ngspice writes no file
    # when a name does not resolve
    folder = run_deck(tmp_path, "stress_bench.sp", ["stress_two_level.spice"])
    waves = stress.read_wrdata(folder / "stress_bench.txt")
    assert list(waves)[1:] == stress.saved_vectors(CASES / "stress_bench.sp")
    highest = stress.stress(CASES / "stress_bench.sp", folder / "stress_bench.txt")
    assert highest.pair == "ds" and highest.device.name == "xdut.x1.xm1"


def test_driven_lv_pmos_against_hand_values(tmp_path):
    # Source at 1.2 V and body at 1.5 V, v(g) = 0.5 + 0.5 sin(wt) and
    # v(d) = 0.7 - 0.4 sin(wt). Every pair peaks at sin(wt) = -1, where v(g) = 0
    # and v(d) = 1.1 V. Swapped terminals or a factor of 2 move at least one
    # of the six values by 0.1 V or more.
    hand = {"gs": -1.2, "gd": -1.1, "gb": -1.5, "ds": -0.9, "db": -1.2, "sb": -0.3}
    deck = CASES / "stress_pmos_sines.sp"
    folder = run_deck(tmp_path, "stress_pmos_sines.sp")
    rows = stress.peaks(stress.devices(deck), stress.read_wrdata(folder / "stress_pmos_sines.txt"))
    assert {row.pair: row.signed for row in rows} == pytest.approx(hand, abs=2e-3)
    highest = stress.worst(rows)
    assert highest.pair == "gb"
    assert highest.ratio == pytest.approx(1.5 / card_text_limits("sg13_lv_pmos")["gb"], rel=2e-3)


def test_ngspice_resolves_every_pmos_vector(tmp_path):
    # enable high, so the lv PMOS drain is pulled to 0 V under its 1.2 V source
    folder = run_deck(tmp_path, "stress_pmos_bench.sp", ["stress_pmos_cell.spice"])
    waves = stress.read_wrdata(folder / "stress_pmos_bench.txt")
    assert list(waves)[1:] == stress.saved_vectors(CASES / "stress_pmos_bench.sp")
    highest = stress.stress(CASES / "stress_pmos_bench.sp", folder / "stress_pmos_bench.txt")
    assert highest.device.name == "xdut.xm1" and highest.pair == "ds"
    assert highest.signed == pytest.approx(-1.2, abs=2e-3)
    assert highest.ratio == pytest.approx(1.2 / card_text_limits("sg13_lv_pmos")["ds"], rel=2e-3)
