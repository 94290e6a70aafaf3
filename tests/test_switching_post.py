import shutil
from pathlib import Path

import numpy as np
import pytest

from helpers import bench_script, write_raw
from ringfilter.netlist import NetlistError, StackUnit, flatten, read_netlist, read_raw, stack_units

CASES = Path(__file__).resolve().parent / "cases"
LINES = {"gate_a": "xdut.gate_a", "bias_a": "xdut.bias_a", "gate_b": "xdut.gate_b", "bias_b": "xdut.bias_b"}
VDD = 1.32


def switching_post():
    return bench_script("switching_post")


def write_waves(path, waves):
    names = list(waves)
    return write_raw(path, names, np.column_stack([waves[name] for name in names]))


def case(folder, change=None):
    deck = folder / "drive_lines_run.sp"
    shutil.copy(CASES / deck.name, deck)
    if change:
        deck.write_text(change(deck.read_text()))
    return read_netlist(deck)


def waves(gate_b=None, bias_b=None):
    """Five points: a held-high bias_b and gate_b, the others well inside their rails."""
    time = np.arange(5) * 1e-7
    held = np.full(5, VDD - 0.5e-3)
    found = {"time": time, "v(vdd)": np.full(5, VDD), "v(vss)": np.zeros(5),
             "v(xdut.gate_a)": np.full(5, 0.6), "v(xdut.bias_a)": np.full(5, 0.6),
             "v(xdut.gate_b)": held if gate_b is None else np.asarray(gate_b),
             "v(xdut.bias_b)": held if bias_b is None else np.asarray(bias_b)}
    return found


# DRIVE LINES

def test_lines_and_rails_from_the_deck(tmp_path):
    post = switching_post()
    lines, rails = post.drive_lines(*case(tmp_path))
    assert lines == LINES
    assert rails == ("vdd", "vss")


def test_deck_without_drivers_fails(tmp_path):
    post = switching_post()
    with pytest.raises(post.Failure, match="no switch_driver"):
        post.drive_lines(*case(tmp_path, lambda text: text.replace("switch_driver\n", "other_driver\n")))


def test_drivers_on_different_rails_fail(tmp_path):
    post = switching_post()
    subckts, top = case(tmp_path, lambda text: text.replace("gate_b bias_b supply ground", "gate_b bias_b rf_in ground"))
    with pytest.raises(post.Failure, match="different rails"):
        post.drive_lines(subckts, top)


# EXCURSIONS

def test_excursion_above_vdd(tmp_path):
    post = switching_post()
    bias = [VDD - 0.6e-3, VDD - 0.6e-3, VDD + 2.07e-3, VDD + 0.4e-3, VDD - 0.6e-3]
    raw = read_raw(write_waves(tmp_path / "wave.raw", waves(bias_b=bias)))
    found = post.excursions(raw, LINES, ("vdd", "vss"))
    volts, when, side, above, below = found["bias_b"]
    assert volts == pytest.approx(2.07e-3, abs=1e-9)
    assert when == pytest.approx(2e-7)
    assert side == "vdd"
    assert above == pytest.approx(2.07e-3, abs=1e-9)
    assert below == pytest.approx(-(VDD - 0.6e-3), abs=1e-9)
    assert found["gate_b"][0] == pytest.approx(-0.5e-3, abs=1e-9)
    assert found["gate_a"][0] == pytest.approx(-0.6, abs=1e-9)


def test_excursion_below_vss(tmp_path):
    post = switching_post()
    gate = [0.0, -0.3e-3, -1.2e-3, 0.0, 0.0]
    raw = read_raw(write_waves(tmp_path / "wave.raw", waves(gate_b=gate)))
    volts, when, side, above, below = post.excursions(raw, LINES, ("vdd", "vss"))["gate_b"]
    assert volts == pytest.approx(1.2e-3, abs=1e-9)
    assert when == pytest.approx(2e-7)
    assert side == "vss"
    assert below == pytest.approx(1.2e-3, abs=1e-9)
    assert above == pytest.approx(-VDD, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_side_in_both_orders(tmp_path, order):
    post = switching_post()
    bias = [VDD + 1.0e-3, VDD, 0.5, 0.0, -3.0e-3][::order]
    raw = read_raw(write_waves(tmp_path / "wave.raw", waves(bias_b=bias)))
    volts, when, side, _, _ = post.excursions(raw, LINES, ("vdd", "vss"))["bias_b"]
    assert volts == pytest.approx(3.0e-3, abs=1e-9)
    assert side == "vss"
    assert when == pytest.approx(4e-7 if order == 1 else 0.0)

    bias = [VDD + 3.0e-3, VDD, 0.5, 0.0, -1.0e-3][::order]
    raw = read_raw(write_waves(tmp_path / "wave.raw", waves(bias_b=bias)))
    volts, _, side, _, _ = post.excursions(raw, LINES, ("vdd", "vss"))["bias_b"]
    assert volts == pytest.approx(3.0e-3, abs=1e-9)
    assert side == "vdd"


def test_moving_rail(tmp_path):
    post = switching_post()
    found = waves(bias_b=[1.0, 1.1, 1.2, 1.3, 1.3])
    found["v(vdd)"] = np.array([1.0, 1.0, 1.1, 1.2, 1.32])
    raw = read_raw(write_waves(tmp_path / "wave.raw", found))
    volts, when, _, _, _ = post.excursions(raw, LINES, ("vdd", "vss"))["bias_b"]
    assert volts == pytest.approx(0.1, abs=1e-9)
    assert when == pytest.approx(1e-7)


def test_missing_line_fails(tmp_path):
    post = switching_post()
    found = waves()
    del found["v(xdut.bias_b)"]
    raw = read_raw(write_waves(tmp_path / "wave.raw", found))
    with pytest.raises(NetlistError, match="xdut.bias_b"):
        post.excursions(raw, LINES, ("vdd", "vss"))


def test_garbled_raw_fails(tmp_path):
    path = write_waves(tmp_path / "wave.raw", waves())
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(NetlistError, match="truncated"):
        read_raw(path)


# GROUPS

NOTCH_TARGETS = CASES / "notch_states.toml"


def notch_case(folder, change=None):
    deck = folder / "notch_groups_run.sp"
    text = (CASES / deck.name).read_text().replace("../../spice/", str(CASES.parent.parent / "spice") + "/")
    deck.write_text(change(text) if change else text)
    subckts, top = read_netlist(deck)
    post = switching_post()
    lines, _ = post.drive_lines(subckts, top, "notch_path")
    devices = flatten(subckts, top, "notch_path")
    return post, stack_units(devices, ("notch_resonator",)), devices, lines


def test_groups_from_the_gate_lines(tmp_path):
    post, units, devices, lines = notch_case(tmp_path)
    groups = post.unit_groups(units, devices, lines)
    assert groups == {f"xdut.{side}.{group}": group.removeprefix("x")
                      for side in ("xdirect", "xcoupled") for group in ("xa", "xb", "xc", "xoff")}


def test_unit_off_every_gate_line_fails(tmp_path):
    post, units, devices, lines = notch_case(
        tmp_path, lambda text: text.replace("xc port gate_c bias_c", "xc port vss bias_c"))
    with pytest.raises(post.Failure, match="xc reaches the gate lines of no group"):
        post.unit_groups(units, devices, lines)


def test_groups_of_the_notch_table():
    post = switching_post()
    assert post.read_groups(NOTCH_TARGETS) == {0b00: {"c"}, 0b01: {"a"}, 0b10: {"a", "b"}, 0b11: {"a", "b", "off"}}


def test_table_with_a_repeated_code_fails(tmp_path):
    post = switching_post()
    table = tmp_path / "targets.toml"
    table.write_text(NOTCH_TARGETS.read_text().replace('code = "11"', 'code = "10"'))
    with pytest.raises(post.Failure, match="not a new two-bit code"):
        post.read_groups(table)


def test_misplaced_units():
    post = switching_post()
    expected = {0b00: {"c"}, 0b01: {"a"}, 0b10: {"a"}, 0b11: {"a", "c"}}
    units = [StackUnit(name, {}, {}) for name in ("x.a", "x.c")]
    groups = {"x.a": "a", "x.c": "c"}
    readings = [(0b00, units[0], False), (0b00, units[1], True), (0b01, units[0], True), (0b01, units[1], None),
                (0b10, units[0], False), (0b10, units[1], False)]
    wrong = post.misplaced_units(readings, groups, expected)
    assert wrong == [(0b01, "x.c", "c", False, None), (0b10, "x.a", "a", True, False)]


def test_table_group_without_units_fails():
    post = switching_post()
    expected = post.read_groups(NOTCH_TARGETS)
    units = [StackUnit("x.a", {}, {})]
    with pytest.raises(post.Failure, match="names groups b c off, which hold no unit"):
        post.misplaced_units([(0b01, units[0], True)], {"x.a": "a"}, expected)


def test_ring_defaults():
    post = switching_post()
    options = post.arguments([])
    assert (options.deck, options.cell, options.driver) == ("run.sp", "ring_filter", "switch_driver")
    assert options.schematic == post.ROOT / "spice" / "ring_filter.sp"
    assert options.code_sources == "code0_src,code1_src"
    assert options.banks == "arm_bank_z1,arm_bank_z2"
    assert options.states is None


def test_units_on_from_the_last_change_into_a_code(tmp_path):
    post = switching_post()
    points = 7
    first = {"top": [0, 0, 0, VDD, 0, 0, 0], "gate": [0, VDD, 0, 0, 0, VDD, 0]}
    second = {"top": [0, 0, 0, VDD, 0, VDD, 0], "gate": [0, VDD, 0, 0, 0, 0, 0]}
    found = {"time": np.arange(points) * 1e-7, "v(vdd)": np.full(points, VDD), "v(vss)": np.zeros(points)}
    units = []
    for name, wave in (("u1", first), ("u2", second)):
        nodes = {role: f"{name}.{role}" for role in ("top", "middle", "bottom", "gate1", "gate2")}
        for role in ("top", "middle", "bottom"):
            found[f"v({name}.{role})"] = np.asarray(wave["top"], dtype=float)
        for role in ("gate1", "gate2"):
            found[f"v({name}.{role})"] = np.asarray(wave["gate"], dtype=float)
        units.append(StackUnit(name, nodes, {}))
    raw = read_raw(write_waves(tmp_path / "wave.raw", found))

    # Both units are on after the first change into 01 and one after the second, which is the count kept.
    changes = [(0.0, 0b00, 0b01), (2e-7, 0b01, 0b00), (4e-7, 0b00, 0b01)]
    on, unclean, total = post.unit_states(raw, units, changes)
    assert on == {0b01: 1, 0b00: 0}
    assert (unclean, total) == (0, 2)
