"""Tests of the netlist reader and the terminal-voltage margins."""

import pathlib

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.rawfile import read_raw
from sarp.stress import (Device, Junction, flatten, forward_bias, junctions, margins, nodes, read_cells,
                         schematic_names)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
NETLIST = (CASES / "stress_front.spice").read_text()

EXPECTED = [
    Device("xdut.xbsp.xm1", "sg13_lv_nmos", "xdut.top", "clk", "inp", "0", "2u", "0.13u"),
    Device("xdut.xbsp.xm2", "sg13_lv_pmos", "xdut.top", "xdut.clkb", "inp", "vdd", "4u", "0.13u"),
    Device("xdut.xbsp.xm7", "sg13_lv_nmos", "xdut.xbsp.mid", "clk", "0", "0", "1u", "0.13u"),
    Device("xdut.xm3", "sg13_lv_nmos", "xdut.clkb", "clk", "0", "0", "1u", "0.13u"),
    Device("xdut.xm4", "sg13_lv_pmos", "xdut.clkb", "clk", "vdd", "vdd", "2u", "0.13u"),
    Device("xdut.xm5", "sg13_hv_nmos", "outp", "xdut.boost", "xdut.top", "0", "1u", "0.45u"),
    Device("xdut.xm6", "sg13_hv_pmos", "xdut.boost", "clk", "vhigh", "vhigh", "1u", "0.4u"),
]

TIME = np.linspace(0.0, 1e-6, 101)


def test_flatten_two_levels():
    assert flatten(NETLIST) == EXPECTED
    assert [device.rating for device in EXPECTED] == ["lv"] * 5 + ["hv"] * 2


def test_nodes_skip_ground_and_bulk():
    assert nodes(EXPECTED) == [
        "xdut.top", "clk", "inp", "xdut.clkb", "xdut.xbsp.mid", "vdd", "outp", "xdut.boost", "vhigh"]


def test_junction_names_match_ngspice():
    found = junctions(NETLIST)
    assert len(found) == 4 * 2 + 3 * 3 + 1
    data = read_raw(CASES / "stress_front.raw", nodes(found))
    table = {(entry.junction.name, entry.junction.terminal): entry for entry in forward_bias(found, data).table}
    assert table["xdut.xw1", "well"].forward == pytest.approx(np.max(-data["xdut.boost"]))
    assert table["xdut.xbsp.xm2", "d"].forward == pytest.approx(np.max(data["xdut.top"] - data["vdd"]))


def test_names_match_ngspice():
    # The raw file comes from ngspice running this netlist with resistor stand-ins
    devices = flatten(NETLIST)
    data = read_raw(CASES / "stress_front.raw", nodes(devices))
    result = margins(devices, data, 1.2)
    assert len(result.table) == len(devices)
    xm6 = result.table[-1]
    assert xm6.vds == pytest.approx(np.max(np.abs(data["xdut.boost"] - data["vhigh"])))


def base_voltages():
    levels = {"vdd": 1.2, "vhigh": 3.0}
    waves = {node: np.full(TIME.size, levels.get(node, 0.6)) for node in nodes(EXPECTED)}
    waves["time"] = TIME
    return waves


def test_worst_on_first_device_by_vgs():
    waves = base_voltages()
    waves["clk"][20], waves["inp"][20] = 1.3, -0.05
    waves["xdut.clkb"][60] = -0.1
    waves["xdut.boost"][40], waves["outp"][40] = 3.2, 0.0
    waves["vhigh"][80] = 3.25
    result = margins(EXPECTED, waves, 1.2)

    assert result.lv.device.name == "xdut.xbsp.xm1"
    assert result.lv.pair == "vgs"
    assert result.lv.time == pytest.approx(TIME[20])
    assert result.lv_margin_mv == pytest.approx(-50.0, abs=1e-9)

    assert result.hv.device.name == "xdut.xm5"
    assert result.hv.pair == "vgd"
    assert result.hv.time == pytest.approx(TIME[40])
    assert result.hv_margin_mv == pytest.approx(100.0, abs=1e-9)

    first = result.table[0]
    assert (first.vgs, first.vgd, first.vds) == pytest.approx((1.35, 0.7, 0.65))
    assert [entry.limit for entry in result.table] == pytest.approx([1.3] * 5 + [3.3] * 2)


def test_worst_on_last_device_by_vds():
    waves = base_voltages()
    waves["clk"][20], waves["inp"][20] = 1.3, -0.05
    waves["xdut.clkb"][60] = -0.2
    waves["xdut.boost"][40], waves["outp"][40] = 3.2, 0.0
    waves["vhigh"][80], waves["xdut.boost"][80] = 3.25, -0.1
    result = margins(EXPECTED, waves, 1.2)

    assert result.lv.device.name == "xdut.xm4"
    assert result.lv.pair == "vds"
    assert result.lv.time == pytest.approx(TIME[60])
    assert result.lv_margin_mv == pytest.approx(-100.0, abs=1e-9)

    assert result.hv.device.name == "xdut.xm6"
    assert result.hv.pair == "vds"
    assert result.hv.time == pytest.approx(TIME[80])
    assert result.hv_margin_mv == pytest.approx(-50.0, abs=1e-9)


def test_limits_follow_arguments():
    waves = base_voltages()
    result = margins(EXPECTED, waves, 1.08, lv_margin_over_vdd=0.05, hv_limit=2.5)

    # At rest the lv devices see 0.6 V and xm6 sees 2.4 V
    assert result.lv_margin_mv == pytest.approx(1e3 * (1.13 - 0.6))
    assert result.lv.device.name == "xdut.xbsp.xm7"
    assert result.hv_margin_mv == pytest.approx(100.0)


def test_voltage_keys_in_raw_spelling():
    waves = {("v(%s)" % key if key != "time" else key): wave for key, wave in base_voltages().items()}
    waves["V(XDUT.TOP)"] = waves.pop("v(xdut.top)")
    result = margins(EXPECTED, waves, 1.2)
    assert result.lv_margin_mv == pytest.approx(700.0)


def test_missing_node_raises():
    waves = base_voltages()
    del waves["xdut.boost"]
    with pytest.raises(MeasurementError, match=r"xdut\.boost.*xdut\.xm5"):
        margins(EXPECTED, waves, 1.2)


def test_missing_time_raises():
    waves = base_voltages()
    del waves["time"]
    with pytest.raises(MeasurementError, match="time"):
        margins(EXPECTED, waves, 1.2)


def test_short_waveform_raises():
    waves = base_voltages()
    waves["vhigh"] = waves["vhigh"][:50]
    with pytest.raises(MeasurementError, match="vhigh"):
        margins(EXPECTED, waves, 1.2)


def test_absent_rating_raises_only_when_asked():
    waves = base_voltages()
    result = margins(EXPECTED[:5], waves, 1.2)
    assert result.hv is None
    assert result.lv_margin_mv == pytest.approx(700.0)
    with pytest.raises(MeasurementError, match="no hv device"):
        result.hv_margin_mv


def test_no_devices_raises():
    with pytest.raises(MeasurementError):
        margins([], base_voltages(), 1.2)


LIBRARY = """.subckt cell a b
XM1 a b 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_several_texts_and_untitled_fragments():
    deck = "deck title\nX1 n1 n2 cell\n.end\nX9 ignored after end cell\n"
    devices = flatten([deck, LIBRARY])
    assert devices == [Device("x1.xm1", "sg13_lv_nmos", "n1", "n2", "0", "0", "1u", "0.13u")]
    assert flatten(["X1 n1 n2 cell\n", LIBRARY], title=False) == devices


def test_comments_continuations_and_controls():
    text = """title
* comment line
XM1 d$1 g s b ; semicolon comment
+ sg13_hv_nmos w=1u $ dollar comment
+ l=0.45u
.control
xfoo a b nokit_cell
run
.endc
.param wide = 2u
R1 d$1 0 1k
"""
    assert flatten(text) == [Device("xm1", "sg13_hv_nmos", "d$1", "g", "s", "b", "1u", "0.45u")]


def test_global_nets_and_ground_names():
    text = """title
.global vhi
.subckt cell a
XM1 a vhi gnd local sg13_lv_pmos w=1u l=0.13u
.ends
X1 out cell
X2 gnd cell
"""
    assert flatten(text) == [
        Device("x1.xm1", "sg13_lv_pmos", "out", "vhi", "0", "x1.local", "1u", "0.13u"),
        Device("x2.xm1", "sg13_lv_pmos", "0", "vhi", "0", "x2.local", "1u", "0.13u"),
    ]


def test_top_instances_filter():
    deck = "title\nX1 n1 n2 cell\nX2 n3 n4 cell\nXM5 a b c d sg13_lv_nmos\n"
    assert [device.name for device in flatten([deck, LIBRARY], top_instances=["x2"])] == ["x2.xm1"]
    assert [device.name for device in flatten([deck, LIBRARY], top_instances=["XM5", "x1"])] == ["x1.xm1", "xm5"]
    with pytest.raises(MeasurementError, match="x7"):
        flatten([deck, LIBRARY], top_instances=["x7"])


def test_kit_definitions_stay_leaf_cells():
    text = "title\n.subckt sg13_lv_nmos d g s b\nN1 d g s b model\n.ends\nXM1 a b c d sg13_lv_nmos\n"
    assert flatten(text) == [Device("xm1", "sg13_lv_nmos", "a", "b", "c", "d")]
    assert junctions(text) == [Junction("xm1", "s", "d", "c"), Junction("xm1", "d", "d", "a")]


@pytest.mark.parametrize("text, message", [
    ("title\nXM1 d g s b nokit_nmos w=1u\n", "nokit_nmos"),
    ("title\nX1 a cell\n.subckt cell a b\nXM1 a b 0 0 sg13_lv_nmos\n.ends\n", "ports"),
    ("title\nXM1 d g s sg13_lv_nmos\n", "d g s b"),
    ("title\n.subckt loop a\nX1 a loop\n.ends\nX1 n loop\n", "itself"),
    ("title\n.subckt outer a\n.subckt inner b\n.ends\n.ends\n", "nested"),
    ("title\nM1 d g s b nmos_model\n", "outside the kit"),
    ("title\n1abc d g\n", "can't parse"),
    ("+ w=1u\nXM1 d g s b sg13_lv_nmos\n", "continuation"),
    ("title\n.ends\n", "without .subckt"),
    ("title\n.subckt cell a\nXM1 a a a a sg13_lv_nmos\n", "no .ends"),
    ("title\n.subckt cell a\n.ends\n.subckt cell b\n.ends\n", "twice"),
    ("title\nXM1 d g s b sg13_lv_nmos w=1u stray\n", "stray"),
    ("title\nXM1 d g s b sg13_lv_nmos w={1u\n", "unbalanced"),
    ("title\nR1 a b 1k\n", "no kit MOS"),
    ("title\n.control\nrun\n", "endc"),
    ("title\nXW1 a b c ddnwpsub\n", "nwell sub"),
])
def test_bad_netlists_raise(text, message):
    with pytest.raises(MeasurementError, match=message):
        flatten(text, title=not text.startswith("+"))


def test_no_text_raises():
    with pytest.raises(MeasurementError):
        flatten([])


JUNCTION_NETLIST = """title
XP1 pd g ps nw sg13_hv_pmos w=1u l=0.4u
XN1 nd g ns pw sg13_lv_nmos w=1u l=0.13u
XW1 well sub ddnwpsub w=3u l=5u
"""

JUNCTIONS = [
    Junction("xp1", "s", "ps", "nw"),
    Junction("xp1", "d", "pd", "nw"),
    Junction("xp1", "well", "0", "nw"),
    Junction("xn1", "s", "pw", "ns"),
    Junction("xn1", "d", "pw", "nd"),
    Junction("xw1", "well", "sub", "well"),
]


def junction_waves(spikes=()):
    levels = {"nw": 1.2, "ps": 1.0, "pd": 0.9, "pw": 0.0, "ns": 0.3, "nd": 0.5, "well": 1.0, "sub": 0.0}
    waves = {node: np.full(TIME.size, level) for node, level in levels.items()}
    for node, index, value in spikes:
        waves[node][index] = value
    waves["time"] = TIME
    return waves


def test_junctions_of_each_kind():
    assert junctions(JUNCTION_NETLIST) == JUNCTIONS
    assert [device.name for device in flatten(JUNCTION_NETLIST)] == ["xp1", "xn1"]
    assert nodes(JUNCTIONS) == ["ps", "nw", "pd", "pw", "ns", "nd", "sub", "well"]


def test_forward_bias_of_every_junction():
    # At 60 the n-well dips below ground with both p+ regions, so only its junction to the substrate is forward
    spikes = [("pd", 30, 1.45), ("ps", 40, 1.35), ("nd", 50, -0.2), ("ns", 20, -0.12), ("well", 70, -0.09),
              ("nw", 60, -0.07), ("ps", 60, -0.2), ("pd", 60, -0.2)]
    result = forward_bias(JUNCTIONS, junction_waves(spikes))
    assert [entry.forward for entry in result.table] == pytest.approx([0.15, 0.25, 0.07, 0.12, 0.2, 0.09])
    assert [entry.time for entry in result.table] == pytest.approx(TIME[[40, 30, 60, 20, 50, 70]])
    assert result.worst.junction == JUNCTIONS[1]
    assert result.forward_mv == pytest.approx(250.0)


@pytest.mark.parametrize("spikes, worst, index", [
    ([("pd", 30, 1.45), ("nd", 50, -0.2), ("well", 70, -0.1)], JUNCTIONS[1], 30),
    ([("pd", 30, 1.4), ("nd", 50, -0.25), ("well", 70, -0.1)], JUNCTIONS[4], 50),
    ([("pd", 30, 1.4), ("nd", 50, -0.2), ("well", 70, -0.3)], JUNCTIONS[5], 70),
])
def test_forward_bias_takes_the_largest(spikes, worst, index):
    result = forward_bias(JUNCTIONS, junction_waves(spikes))
    assert result.worst.junction == worst
    assert result.worst.time == pytest.approx(TIME[index])
    assert result.forward_mv == pytest.approx(300.0 if worst.name == "xw1" else 250.0)


def test_forward_bias_after_a_time():
    # The larger spike lies before the cut and the smaller one after it, and then the other way round
    spikes = [("nd", 30, -0.25), ("pd", 70, 1.35)]
    assert forward_bias(JUNCTIONS, junction_waves(spikes), TIME[50]).worst.junction == JUNCTIONS[1]
    assert forward_bias(JUNCTIONS, junction_waves(spikes), TIME[50]).forward_mv == pytest.approx(150.0)
    assert forward_bias(JUNCTIONS, junction_waves(spikes)).forward_mv == pytest.approx(250.0)
    spikes = [("pd", 30, 1.35), ("nd", 70, -0.25)]
    result = forward_bias(JUNCTIONS, junction_waves(spikes), TIME[50])
    assert (result.worst.junction, result.worst.time) == (JUNCTIONS[4], pytest.approx(TIME[70]))
    with pytest.raises(MeasurementError, match="before"):
        forward_bias(JUNCTIONS, junction_waves(), TIME[-1])


def test_reverse_bias_stays_negative():
    result = forward_bias(JUNCTIONS, junction_waves())
    assert result.worst.junction == JUNCTIONS[0]
    assert result.forward_mv == pytest.approx(-200.0)


def test_forward_bias_bad_inputs_raise():
    waves = junction_waves()
    del waves["sub"]
    with pytest.raises(MeasurementError, match="sub.*xw1"):
        forward_bias(JUNCTIONS, waves)
    waves = junction_waves()
    waves["nd"] = waves["nd"][:50]
    with pytest.raises(MeasurementError, match="nd"):
        forward_bias(JUNCTIONS, waves)
    with pytest.raises(MeasurementError):
        forward_bias([], junction_waves())
    with pytest.raises(MeasurementError, match="ddnwpsub"):
        junctions("title\nR1 a b 1k\nXC1 a b cap_cmim w=1u l=1u\n")


SCHEMATIC = """* drawn pair
.subckt pair vdd vss in out pre_b
xa vdd vss in out pre_b half
.ends
.subckt half vdd vss in out pre_b
xsw out gate in vss sg13_lv_nmos w=4u l=0.13u ng=2
xprot gate guard pmid gate sg13_hv_pmos w=8u l=0.4u ng=4
xpre pmid pre_b vdd vdd sg13_hv_pmos w=8u l=0.4u ng=4
xtwin1 a guard b vss sg13_lv_nmos w=1u l=0.13u
xtwin2 b guard a vss sg13_lv_nmos w=1u l=0.13u
xwell gate vss ddnwpsub w=3u l=5u
.ends
"""

EXTRACTED = """* pair, extracted
.subckt pair vdd vss in out pre_b
X0 out xa_gate in vss sg13_lv_nmos w=2u l=0.13u
X1 in xa_gate out vss sg13_lv_nmos w=2u l=0.13u
X2 xa_gate xa_guard xa_pmid xa_gate sg13_hv_pmos w={width} l=0.4u
X3 xa_pmid xa_guard xa_gate xa_gate sg13_hv_pmos w=4u l=0.4u
X4 xa_pmid pre_b vdd vdd sg13_hv_pmos w=4u l=0.4u
X5 xa_a xa_guard xa_b vss sg13_lv_nmos w=1u l=0.13u
X6 xa_gate vss ddnwpsub w=3u l=5u
X7 vdd vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
"""

DECK = "title\nxdut vdd 0 in out pb pair\n"


def test_schematic_names_of_fingers():
    assert schematic_names(EXTRACTED.format(width="4.02u"), SCHEMATIC, "pair", title=False) == {"pair": {
        "x0": ("xa.xsw", False),
        "x1": ("xa.xsw", True),
        "x2": ("xa.xprot", False),
        "x3": ("xa.xprot", True),
        "x4": ("x4 (no schematic match)", False),
        "x5": ("x5 (several schematic matches)", False),
        "x6": ("xa.xwell", False),
        "x7": ("x7 (no schematic match)", False),
    }}


def test_summed_width_within_one_percent():
    names = schematic_names(EXTRACTED.format(width="4.2u"), SCHEMATIC, "pair", title=False)
    assert names["pair"]["x2"] == ("x2 (no schematic match)", False)
    assert names["pair"]["x3"] == ("x3 (no schematic match)", False)


def test_schematic_keeps_its_names():
    assert schematic_names(SCHEMATIC, SCHEMATIC, "pair", title=False) == {"pair": {}}
    devices = flatten([DECK, SCHEMATIC], names=schematic_names(SCHEMATIC, SCHEMATIC, "pair", title=False))
    assert devices[0] == Device("xdut.xa.xsw", "sg13_lv_nmos", "out", "xdut.xa.gate", "in", "0", "4u", "0.13u")


def test_renamed_fingers_face_as_drawn():
    extracted = EXTRACTED.format(width="4u")
    names = schematic_names(extracted, SCHEMATIC, "pair", title=False)
    devices = flatten([DECK, extracted], names=names)
    switch = Device("xdut.xa.xsw", "sg13_lv_nmos", "out", "xdut.xa_gate", "in", "0", "2u", "0.13u")
    assert devices[:2] == [switch, switch]
    assert devices[3] == Device("xdut.xa.xprot", "sg13_hv_pmos", "xdut.xa_gate", "xdut.xa_guard", "xdut.xa_pmid",
                                "xdut.xa_gate", "4u", "0.4u")
    assert devices[4].name == "xdut.x4 (no schematic match)"

    found = junctions([DECK, extracted], names=names)
    assert found.count(Junction("xdut.xa.xprot", "s", "xdut.xa_pmid", "xdut.xa_gate")) == 2
    assert Junction("xdut.xa.xwell", "well", "0", "xdut.xa_gate") in found

    # Gate against the drawn source: without the swap the second finger would read vgd
    waves = {node: np.full(TIME.size, 0.6) for node in nodes(devices)}
    waves["time"], waves["xdut.xa_gate"][10], waves["vdd"] = TIME, 2.0, np.full(TIME.size, 1.2)
    waves["in"][10] = 0.5
    result = margins(devices, waves, 1.2)
    assert result.lv.device.name == "xdut.xa.xsw"
    assert [entry.pair for entry in result.table[:2]] == ["vgs", "vgs"]


def test_project_schematic_names_magic_fingers():
    schematic = read_cells(ROOT / "spice" / "sarp_pair.spice")
    assert len(schematic) == 3
    assert schematic_names(schematic, schematic, "sarp_pair", title=False) == {"sarp_pair": {}}

    ports = "vdd vss inp inn botp botn topp topn pre pre_b trk trk_b hld_b smp rst cbtp cbtn"
    size = "ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.4u pre_layout=0"
    # xprot's eight fingers, every other one facing away from the schematic
    fingers = [f"X{number} xbsp_pmid xbsp_guard xbsp_gate cbtp sg13_hv_pmos {size}" if number % 2 else
               f"X{number} xbsp_gate xbsp_guard xbsp_pmid cbtp sg13_hv_pmos {size}" for number in range(8)]
    extracted = "\n".join([
        "* sarp_pair, extracted by Magic",
        f".subckt sarp_pair {ports}",
        *fingers,
        f"X17 xbsp_pmid pre_b vdd vdd sg13_hv_pmos {size}",
        ".ends sarp_pair",
    ])
    assert schematic_names(extracted, schematic, "sarp_pair")["sarp_pair"] == {
        **{f"x{number}": ("xbsp.xprot", number % 2 == 1) for number in range(8)},
        "x17": ("x17 (no schematic match)", False),
    }


@pytest.mark.parametrize("extracted, schematic, message", [
    (EXTRACTED.format(width="{w1}"), SCHEMATIC, "w of x2"),
    (EXTRACTED.format(width="4u").replace("w=2u ", ""), SCHEMATIC, "w of x0"),
    (EXTRACTED.format(width="4u").replace("l=0.4u", "l=long"), SCHEMATIC, "l of x2"),
    (EXTRACTED.format(width="4u").replace("pair", "other"), SCHEMATIC, "no subcircuit pair"),
    (EXTRACTED.format(width="4u"), SCHEMATIC.replace("pair", "other"), "no subcircuit pair"),
])
def test_schematic_names_bad_inputs_raise(extracted, schematic, message):
    with pytest.raises(MeasurementError, match=message):
        schematic_names(extracted, schematic, "pair", title=False)


def test_read_cells_follows_includes(tmp_path):
    (tmp_path / "top.spice").write_text("* top\n.INCLUDE 'inner.spice'\n.subckt top a\n.ends\n")
    (tmp_path / "inner.spice").write_text("* inner\n")
    assert read_cells(tmp_path / "top.spice")[1] == "* inner\n"
    (tmp_path / "inner.spice").unlink()
    with pytest.raises(MeasurementError, match="inner.spice"):
        read_cells(tmp_path / "top.spice")
