"""Tests of the netlist reader and the terminal-voltage margins."""

import pathlib

import numpy as np
import pytest

from sarp import MeasurementError
from sarp.rawfile import read_raw
from sarp.stress import Device, flatten, margins, nodes

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "stress_front.spice").read_text()

EXPECTED = [
    Device("xdut.xbsp.xm1", "sg13_lv_nmos", "xdut.top", "clk", "inp", "0"),
    Device("xdut.xbsp.xm2", "sg13_lv_pmos", "xdut.top", "xdut.clkb", "inp", "vdd"),
    Device("xdut.xbsp.xm7", "sg13_lv_nmos", "xdut.xbsp.mid", "clk", "0", "0"),
    Device("xdut.xm3", "sg13_lv_nmos", "xdut.clkb", "clk", "0", "0"),
    Device("xdut.xm4", "sg13_lv_pmos", "xdut.clkb", "clk", "vdd", "vdd"),
    Device("xdut.xm5", "sg13_hv_nmos", "outp", "xdut.boost", "xdut.top", "0"),
    Device("xdut.xm6", "sg13_hv_pmos", "xdut.boost", "clk", "vhigh", "vhigh"),
]

TIME = np.linspace(0.0, 1e-6, 101)


def test_flatten_two_levels():
    assert flatten(NETLIST) == EXPECTED
    assert [device.rating for device in EXPECTED] == ["lv"] * 5 + ["hv"] * 2


def test_nodes_skip_ground_and_bulk():
    assert nodes(EXPECTED) == [
        "xdut.top", "clk", "inp", "xdut.clkb", "xdut.xbsp.mid", "vdd", "outp", "xdut.boost", "vhigh"]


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
    assert devices == [Device("x1.xm1", "sg13_lv_nmos", "n1", "n2", "0", "0")]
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
    assert flatten(text) == [Device("xm1", "sg13_hv_nmos", "d$1", "g", "s", "b")]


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
        Device("x1.xm1", "sg13_lv_pmos", "out", "vhi", "0", "x1.local"),
        Device("x2.xm1", "sg13_lv_pmos", "0", "vhi", "0", "x2.local"),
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
])
def test_bad_netlists_raise(text, message):
    with pytest.raises(MeasurementError, match=message):
        flatten(text, title=not text.startswith("+"))


def test_no_text_raises():
    with pytest.raises(MeasurementError):
        flatten([])
