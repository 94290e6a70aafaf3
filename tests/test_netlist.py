import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from helpers import write_raw
from ringfilter.netlist import (NetlistError, checked_stack_units, device_class, device_voltages, evaluate, flatten,
                                instance_scope, logical_lines, parse_element, read_library, read_netlist, read_raw,
                                schematic_unit_count, stack_units)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CELLS = """\
* cells of the test deck
.subckt stage in out vss wn=1u
xm1 in gate out vss sg13_lv_nmos
+ w={wn} l=0.13u ng=1
xc1 in out cap_cmim w=5u l=5u
xr1 gate in vss rppd w=0.5u l=20u b=0
xw1 gate vss cparasitic c=2f
r1 gate vss 1k
.ends stage
.subckt chain a b vss
x1 a middle vss stage wn=2u
x2 middle b vss stage
.ends chain
"""

DECK = """\
chain test deck
.include cells.sp
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/missing.lib
vin in 0 dc 0
xdut in out 0 chain
rload out gnd 50
.control
xignored a b chain
.endc
.end
"""


def write_deck(folder, deck=DECK, cells=CELLS):
    (folder / "cells.sp").write_text(cells)
    path = folder / "run.sp"
    path.write_text(deck)
    return path


# NETLIST

def test_nested_subcircuits_map_ports(tmp_path):
    subckts, top = read_netlist(write_deck(tmp_path))
    assert subckts["chain"][0] == ["a", "b", "vss"]
    assert top == [("xdut", ["in", "out", "0"], "chain"), ("rload", ["out", "gnd"], "primitive_r")]
    devices = {device.path: device for device in flatten(subckts, top, "chain")}
    assert sorted(devices) == sorted(f"xdut.{stage}.{name}" for stage in ("x1", "x2")
                                     for name in ("xm1", "xc1", "xr1", "xw1", "r1"))
    first = devices["xdut.x1.xm1"]
    assert first.kind == "mos"
    assert first.nodes == ["in", "xdut.x1.gate", "xdut.middle", "0"]
    assert first.cells == ("chain", "stage")
    assert devices["xdut.x2.xc1"].nodes == ["xdut.middle", "out"]
    assert devices["xdut.x2.xr1"].kind == "resistor"
    assert devices["xdut.x2.xw1"].kind == "wire"
    assert devices["xdut.x1.r1"].kind == "passive"


def test_continuation_and_includes(tmp_path):
    lines = list(logical_lines(write_deck(tmp_path)))
    assert "xm1 in gate out vss sg13_lv_nmos w={wn} l=0.13u ng=1".split() in [line.split() for line in lines]
    assert not any(line.startswith(("chain test deck", "xignored", "*")) for line in lines)
    assert not any("missing.lib" in line for line in lines)


def test_include_loop_ends(tmp_path):
    cells = CELLS + ".include cells.sp\n"
    subckts, _ = read_netlist(write_deck(tmp_path, cells=cells))
    assert sorted(subckts) == ["chain", "stage"]


def test_missing_include(tmp_path):
    deck = write_deck(tmp_path)
    (tmp_path / "cells.sp").unlink()
    with pytest.raises(NetlistError, match="missing netlist file"):
        read_netlist(deck)


def test_missing_subcircuit(tmp_path):
    cells = CELLS.replace("x2 middle b vss stage", "x2 middle b vss stage_two")
    subckts, top = read_netlist(write_deck(tmp_path, cells=cells))
    with pytest.raises(NetlistError, match="no definition of subcircuit stage_two used by xdut.x2"):
        flatten(subckts, top, "chain")


def test_port_count_mismatch(tmp_path):
    cells = CELLS.replace("x1 a middle vss stage", "x1 a middle stage")
    subckts, top = read_netlist(write_deck(tmp_path, cells=cells))
    with pytest.raises(NetlistError, match="xdut.x1 connects 2 nodes to stage, which has 3 ports"):
        flatten(subckts, top, "chain")


def test_subcircuit_without_end(tmp_path):
    with pytest.raises(NetlistError, match="chain has no .ends"):
        read_netlist(write_deck(tmp_path, cells=CELLS.replace(".ends chain\n", "")))


def test_dut_must_be_placed_once(tmp_path):
    deck = DECK.replace("rload out gnd 50", "xdut2 out in 0 chain")
    subckts, top = read_netlist(write_deck(tmp_path, deck=deck))
    with pytest.raises(NetlistError, match="found 2"):
        flatten(subckts, top, "chain")


def test_unreadable_element():
    with pytest.raises(NetlistError):
        parse_element(["xbad", "chain"])
    with pytest.raises(NetlistError):
        parse_element(["r1", "a"])
    assert parse_element(["vin", "a", "0", "dc", "1"]) is None


@pytest.mark.parametrize("model, kind", [
    ("sg13_lv_nmos", "mos"), ("sg13_hv_pmos", "mos"), ("cap_cmim", "mim"), ("cap_rfcmim", "mim"),
    ("rppd", "resistor"), ("rhigh", "resistor"), ("cparasitic", "wire"), ("npn13g2", "bipolar"),
    ("tuning_unit", None), ("sg13_lv_nmosx", None)])
def test_device_class(model, kind):
    assert device_class(model) == kind


# PARAMETERS

LIBRARY = """\
* library of the parameter tests
.param side=2.5u count=3
.param area={side*side} half = { side / 2 }
.subckt unit tap vss params: w=1u ng=2
+ l={2*side}
xc1 tap mid cap_cmim w={w} l={l}
xm1 mid gate vss vss sg13_lv_nmos w={w*ng} ng={ng}
.ends unit
.subckt bank tap vss
x1 tap vss unit w={side} ng={count}
x2 tap vss unit
.ends bank
"""


@pytest.mark.parametrize("text, value", [
    ("2.5u", 2.5e-6), ("10K", 1e4), ("3meg", 3e6), ("1.5e-15", 1.5e-15), ("7fF", 7e-15), ("2m", 2e-3),
    ("{-(1+2)*3}", -9.0), ("{2^3}", 8.0), ("{2**3/4}", 2.0), ("{floor(7/2)+max(1, 4)}", 7.0), ("{x-y}", -4.0),
    ("{y-x}", 4.0), ("{1.6e-15+4.67e-11*x}", 1.6e-15 + 4.67e-11)])
def test_evaluate(text, value):
    assert evaluate(text, {"x": 1.0, "y": 5.0}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["{z*2}", "{x+}", "abc", "{__import__('os')}", "{x.real}", "{1/0}", "{sqrt(-1)}"])
def test_evaluate_refuses(text):
    with pytest.raises(NetlistError):
        evaluate(text, {"x": 1.0})


def test_library_params_and_defaults(tmp_path):
    (tmp_path / "cells.sp").write_text(LIBRARY)
    library = read_library(tmp_path / "cells.sp")
    assert library.params == pytest.approx({"side": 2.5e-6, "count": 3.0, "area": 6.25e-12, "half": 1.25e-6})
    unit, bank = library.subckts["unit"], library.subckts["bank"]
    assert unit.ports == ["tap", "vss"]
    assert unit.defaults == {"w": "1u", "ng": "2", "l": "{2*side}"}
    assert unit.elements["xm1"].parameters == {"w": "{w*ng}", "ng": "{ng}"}
    assert bank.elements["x1"].nodes == ["tap", "vss"] and bank.elements["x1"].model == "unit"

    given = instance_scope(unit, bank.elements["x1"].parameters, library.params, "bank.x1")
    assert (given["w"], given["ng"], given["l"]) == pytest.approx((2.5e-6, 3.0, 5e-6))
    assert evaluate(unit.elements["xm1"].parameters["w"], given) == pytest.approx(7.5e-6)
    default = instance_scope(unit, bank.elements["x2"].parameters, library.params, "bank.x2")
    assert (default["w"], default["ng"]) == pytest.approx((1e-6, 2.0))


def test_library_refuses_unknown_parameter(tmp_path):
    (tmp_path / "cells.sp").write_text(LIBRARY.replace("x2 tap vss unit", "x2 tap vss unit wn=2u"))
    library = read_library(tmp_path / "cells.sp")
    with pytest.raises(NetlistError, match="bank.x2: unit has no parameter wn"):
        instance_scope(library.subckts["unit"], library.subckts["bank"].elements["x2"].parameters, library.params,
                       "bank.x2")


@pytest.mark.parametrize("damage, message", [
    (".param area={side*side}", "names nothing"),
    ("x2 tap vss unit", "two elements named x1"),
    (".ends bank", "has no .ends"),
    ("+ l={2*side}", "unbalanced braces"),
])
def test_library_garbled(tmp_path, damage, message):
    replacement = {".param area={side*side}": ".param area={side*side} bad={nothing}",
                   "x2 tap vss unit": "x1 tap vss unit",
                   ".ends bank": "",
                   "+ l={2*side}": "+ l={2*side"}[damage]
    (tmp_path / "cells.sp").write_text(LIBRARY.replace(damage, replacement))
    with pytest.raises(NetlistError, match=message):
        read_library(tmp_path / "cells.sp")


# RAW FILE

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 5)
    table = np.column_stack([time, np.sin(time * 1e9), -2 * time * 1e9])
    raw = read_raw(write_raw(tmp_path / "wave.raw", ["time", "V(A)", "v(xdut.b)"], table))
    assert sorted(raw) == ["time", "v(a)", "v(xdut.b)"]
    assert np.array_equal(raw["v(xdut.b)"], table[:, 2])


def test_device_voltages_take_the_largest_pair(tmp_path):
    time = np.linspace(0, 1e-9, 4)
    table = np.column_stack([time, [0.0, 1.0, 0.5, 0.0], [0.0, -0.2, 0.9, 0.0], [0.3, 0.3, 0.3, 0.3]])
    raw = read_raw(write_raw(tmp_path / "wave.raw", ["time", "v(a)", "v(b)", "v(c)"], table))
    subckts = {"pair": (["p", "q", "s"], [("xm1", ["p", "q", "s", "0"], "sg13_lv_nmos"),
                                          ("xc1", ["p", "gnd"], "cap_cmim")])}
    devices = flatten(subckts, [("xdut", ["a", "b", "c"], "pair")], "pair")
    worst = device_voltages(raw, devices)
    assert worst["mos"] == (pytest.approx(1.2), "xdut.xm1")
    assert worst["mim"] == (pytest.approx(1.0), "xdut.xc1")


def test_missing_node_in_raw(tmp_path):
    raw = read_raw(write_raw(tmp_path / "wave.raw", ["time", "v(a)"], [[0.0, 1.0], [1.0, 1.0]]))
    devices = flatten({"pair": (["p"], [("xc1", ["p", "inner"], "cap_cmim")])}, [("xdut", ["a"], "pair")], "pair")
    with pytest.raises(NetlistError, match="node xdut.inner is not in the raw file"):
        device_voltages(raw, devices)


def test_truncated_raw(tmp_path):
    path = write_raw(tmp_path / "wave.raw", ["time", "v(a)"], np.ones((10, 2)))
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(NetlistError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("damage", ["text", "count", "complex", "nan", "order"])
def test_garbled_raw(tmp_path, damage):
    table = np.ones((4, 2))
    names = ["time", "v(a)"]
    path = tmp_path / "wave.raw"
    if damage == "text":
        path.write_bytes(b"Title: test\nNo. Variables: two\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    elif damage == "count":
        write_raw(path, names, table)
        path.write_bytes(path.read_bytes().replace(b"No. Variables: 2", b"No. Variables: x"))
    elif damage == "complex":
        write_raw(path, names, table, flags="complex")
    elif damage == "nan":
        table[2, 1] = np.nan
        write_raw(path, names, table)
    else:
        write_raw(path, ["v(a)", "time"], table)
    with pytest.raises(NetlistError):
        read_raw(path)


def test_missing_raw(tmp_path):
    with pytest.raises(NetlistError, match="missing raw file"):
        read_raw(tmp_path / "none.raw")


def test_raw_written_by_ngspice(tmp_path):
    # The hand-written files above follow the reader, so one file comes from ngspice itself.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    (tmp_path / "rc.sp").write_text(
        "rc step\nvin a 0 pwl(0 0 1n 1)\nxdut a 0 load\n.subckt load p n\nr1 p mid 1k\nc1 mid n 1p\n.ends load\n"
        ".control\nset num_threads=1\nset filetype=binary\ntran 10p 5n\nwrite rc.raw\n.endc\n.end\n")
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    raw = read_raw(tmp_path / "rc.raw")
    assert raw["time"][0] == 0 and raw["time"][-1] == pytest.approx(5e-9)
    assert raw["v(a)"][-1] == pytest.approx(1.0)
    assert 0.9 < raw["v(xdut.mid)"][-1] < 1.0


# TUNING UNITS BY STRUCTURE

def unit_case(folder, change=None):
    """The two-arm case with its extracted bank, copied into folder and edited by change."""
    for name in ("stack_units_schematic.sp", "stack_units_run.sp"):
        shutil.copy(CASES / name, folder / name)
    deck = folder / "stack_units_run.sp"
    if change:
        deck.write_text(change(deck.read_text()))
    subckts, top = read_netlist(deck)
    return flatten(subckts, top, "ring_filter"), folder / "stack_units_schematic.sp"


def test_units_in_both_views(tmp_path):
    devices, schematic = unit_case(tmp_path)
    units = {unit.name: unit for unit in checked_stack_units(devices, schematic, "ring_filter")}
    assert sorted(units) == ["xdut.xbank1.xa1", "xdut.xbank1.xw1", "xdut.xbank2.xb1", "xdut.xbank2.xb2"]

    drawn = units["xdut.xbank2.xb1"]
    assert drawn.stack() == [("xdut.xbank2.xb1_top", "xdut.xbank2.xb1_gate1", "xdut.xbank2.xb1_middle"),
                             ("xdut.xbank2.xb1_middle", "xdut.xbank2.xb1_gate2", "xdut.xbank2.xb1_bottom")]
    assert sorted(device.path for device in drawn.fingers["upper"]) == ["xdut.xbank2.x0", "xdut.xbank2.x2"]
    assert sorted(device.path for device in drawn.fingers["lower"]) == ["xdut.xbank2.x4", "xdut.xbank2.x6"]

    schematic_unit = units["xdut.xbank1.xw1"]
    assert schematic_unit.stack() == [("xdut.xbank1.xw1.top", "xdut.xbank1.xw1.gate1", "xdut.xbank1.xw1.middle"),
                                      ("xdut.xbank1.xw1.middle", "xdut.xbank1.xw1.gate2", "xdut.xbank1.xw1.bottom")]
    assert [device.path for device in schematic_unit.fingers["lower"]] == ["xdut.xbank1.xw1.xdevices.xm2"]


def test_schematic_unit_count(tmp_path):
    assert schematic_unit_count(CASES / "stack_units_schematic.sp", "ring_filter") == 4
    assert schematic_unit_count(ROOT / "spice" / "ring_filter.sp", "ring_filter") == 16


def test_lost_unit_fails_the_count(tmp_path):
    def drop_second_unit(text):
        return "\n".join(line for line in text.split("\n") if not (line.startswith("X") and "xb2_" in line and
                                                                   "sg13_lv_nmos" in line))
    devices, schematic = unit_case(tmp_path, drop_second_unit)
    assert len(stack_units(devices)) == 3
    with pytest.raises(NetlistError, match="found 6 stack devices in 3 units .* has 4 units"):
        checked_stack_units(devices, schematic, "ring_filter")


def test_unit_without_lower_device(tmp_path):
    def drop_lower(text):
        return "\n".join(line for line in text.split("\n") if not line.startswith(("X4 ", "X6 ")))
    devices, schematic = unit_case(tmp_path, drop_lower)
    with pytest.raises(NetlistError, match="unit xdut.xbank2.xb1 has no lower stack device"):
        checked_stack_units(devices, schematic, "ring_filter")


@pytest.mark.parametrize("old, new, message", [
    ("X2 xb1_middle", "X2 net_12_4_n3_1", "xdut.xbank2.x2 in xdut.xbank2 has node xdut.xbank2.net_12_4_n3_1"),
    ("X3 xb2_top xb2_gate1", "X3 xb2_top xb1_gate1", r"joins nodes of \['xb1', 'xb2'\]"),
    ("X5 xb2_bottom xb2_gate2", "X5 xb2_bottom xb2_gate1", "not across one half of a stack"),
    ("X7 xb2_middle xb2_gate1 xb2_top", "X7 tap_n2 xb2_gate1 xb2_top", "has node rf_out,")])
def test_renamed_nets_fail(tmp_path, old, new, message):
    devices, schematic = unit_case(tmp_path, lambda text: text.replace(old, new))
    with pytest.raises(NetlistError, match=message):
        checked_stack_units(devices, schematic, "ring_filter")


def test_missing_schematic(tmp_path):
    devices, schematic = unit_case(tmp_path)
    schematic.unlink()
    with pytest.raises(NetlistError, match="missing netlist file"):
        checked_stack_units(devices, schematic, "ring_filter")


@pytest.mark.parametrize("old, new, message", [
    (".subckt ring_filter", ".subckt ring_filter_old", "no subcircuit ring_filter"),
    ("tuning_unit_core\n.ends arm_bank_z1", "tuning_unit_spare\n.ends arm_bank_z1", None),
    ("arm_bank_z2\nxbank2", "bank_z2\nxbank2", None)])
def test_schematic_count_garbled(tmp_path, old, new, message):
    path = tmp_path / "schematic.sp"
    text = (CASES / "stack_units_schematic.sp").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    if message:
        with pytest.raises(NetlistError, match=message):
            schematic_unit_count(path, "ring_filter")
    else:
        assert schematic_unit_count(path, "ring_filter") < 4


def test_no_bank_holds_no_unit(tmp_path):
    path = tmp_path / "schematic.sp"
    text = (CASES / "stack_units_schematic.sp").read_text()
    path.write_text(text.replace("arm_bank_z2\nxbank2", "bank_z2\nxbank2").replace(
        "arm_bank_z1\nxwmiddle", "bank_z1\nxwmiddle"))
    with pytest.raises(NetlistError, match="places no tuning unit"):
        schematic_unit_count(path, "ring_filter")
