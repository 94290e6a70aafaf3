from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ringfilter import network, notch
from ringfilter.synthesis import SynthesisError

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "design" / "notch_targets.toml"


@pytest.fixture(scope="module")
def targets():
    return notch.load_targets(TARGETS)


def edited(tmp_path, old, new):
    """A copy of the notch targets beside a copy of the ring's targets and unit figures, with one edit."""
    for name in ("targets.toml", "unit_figures.toml", "tap_fits.toml"):
        (tmp_path / name).write_text((ROOT / "design" / name).read_text())
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "notch_targets.toml"
    path.write_text(text.replace(old, new))
    return path


# TARGETS FILE

def test_committed_targets_read(targets):
    assert [state.name for state in targets.notches] == ["155", "145", "135"]
    assert targets.rest.code == "11"
    assert targets.ring_centres == (135e9, 145e9, 155e9)
    assert "tt" in targets.corners and len(targets.corners) == 9


@pytest.mark.parametrize("old, new, key", [
    ('coupling = "line"', "", "coupling"),
    ('coupling = "line"', 'coupling = "wire"', "coupling"),
    ("stub_ohm = 50.0", "", "stub_ohm"),
    ("reflection_max = 0.1", "reflection_max = \"low\"", "reflection_max"),
    ("stub_deg = [2.0, 60.0]", "stub_deg = [60.0, 2.0]", "stub_deg"),
    ("stub_deg = 24.0", "stub_deg = 70.0", "stub_deg"),
    ('ring_targets = "targets.toml"', 'ring_targets = "missing.toml"', "missing.toml"),
    ("study_starts = 8\n", "", "study_starts"),
])
def test_bad_input_names_its_key(tmp_path, old, new, key):
    with pytest.raises(SynthesisError, match=key):
        notch.load_targets(edited(tmp_path, old, new))


def test_garbled_targets_fail(tmp_path):
    path = edited(tmp_path, "[resonator]", "[resonator")
    with pytest.raises(SynthesisError, match="garbled TOML"):
        notch.load_targets(path)


def test_missing_targets_fail(tmp_path):
    with pytest.raises(SynthesisError, match="cannot read"):
        notch.load_targets(tmp_path / "notch_targets.toml")


# RESONATOR MODEL

def test_groups_are_built_of_characterised_units(targets):
    assert notch.unit_count(targets, 0.0) == 0
    assert notch.unit_count(targets, 0.3) == 1
    assert notch.unit_count(targets, 1.0) == 1
    assert notch.unit_count(targets, 2.5) == 3
    design = dict(targets.start, scale_a=2.5)
    frequency = np.array([140e9])
    group = notch.group_admittance(targets, design, "a", True, "tt", frequency)
    one = targets.corners["tt"].admittance(frequency, 2.5 / 3, True)
    assert group == pytest.approx(3 * one)
    assert notch.group_admittance(targets, dict(design, scale_a=0.0), "a", True, "tt", frequency) == pytest.approx(0)


def test_port_impedance_against_a_hand_solution(targets):
    """With every group empty the port sees the coupling line into the stub, the fixed MIM and two wire loads."""
    design = {key: targets.start[key] for key in notch.design_keys("line")}
    design.update(scale_a=0.0, scale_b=0.0, scale_c=0.0, scale_off=0.0)
    frequency = np.array([150e9])
    omega = 2 * np.pi * frequency
    centre = targets.hybrid.centre_hz

    def line(ohm, degrees):
        return network.lumped_line(frequency, ohm, degrees, centre, targets.quality, targets.quality_frequency,
                                   targets.max_section_deg)[0]

    stub = line(targets.stub_ohm, design["stub_deg"])
    wire = targets.wire_load
    node = stub[1, 1] / stub[0, 1] + 1j * omega[0] * (design["cfix_ff"] * 1e-15 + wire)
    coupling = line(design["coupling_ohm"], design["coupling_deg"])
    inner = 1 / node
    seen = (coupling[0, 0] * inner + coupling[0, 1]) / (coupling[1, 0] * inner + coupling[1, 1])
    expected = 1 / (1 / seen + 1j * omega[0] * wire)
    assert notch.port_impedance(targets, design, targets.notches[0], "tt", frequency)[0] == pytest.approx(expected, rel=1e-12)


def test_parabola_finds_a_known_minimum():
    frequency = np.linspace(100e9, 200e9, 101)
    level = 0.002 * ((frequency - 143.3e9) / 1e9) ** 2 - 25
    found = notch.minimum(frequency, 10 ** (level / 20))
    assert found[0] == pytest.approx(143.3e9, abs=1e6)
    assert found[1] == pytest.approx(-25, abs=1e-6)
    assert notch.minimum(frequency, np.linspace(1, 0.1, 101)) is None


def test_state_table_switches_the_groups(targets):
    """Group c weakens the coupling only where the table turns it on, so the 155 GHz state reflects
    differently with it off, and the other states do not see it at all."""
    design = {key: targets.start[key] for key in notch.design_keys("line")}
    frequency = np.array([150e9])
    rest = targets.states[0]
    without = replace(rest, groups=())
    assert notch.reflection(targets, design, rest, "tt", frequency) != pytest.approx(
        notch.reflection(targets, design, without, "tt", frequency))


# SEARCH AND OUTPUTS

def test_pick_does_not_follow_the_workers(targets):
    small = replace(targets, starts=3, evaluations=40)
    one, _ = notch.search(small, workers=1)
    two, _ = notch.search(small, workers=2)
    assert one.index == two.index
    assert one.design == pytest.approx(two.design)


def test_budget_counts_the_jacobian(targets):
    small = replace(targets, starts=1, evaluations=25)
    best, starts = notch.search(small, workers=1)
    assert starts[0].evaluations <= 25
    assert starts[0].status == 9


def test_netlist_holds_the_table_and_the_groups(targets):
    design = {key: targets.start[key] for key in notch.design_keys("line")}
    text = notch.netlist_text(targets, design, "test")
    assert text.startswith("* Generated by `test`")
    assert ".param ncode1_135=1 ncode0_135=0" in text
    assert ".param ncode1_off=1 ncode0_off=1" in text
    block = text[text.index(".subckt notch_group_b"):text.index(".ends notch_group_b")]
    assert block.count("tuning_unit") == notch.unit_count(targets, design["scale_b"])
    for name in ("notch_stub", "notch_coupling", "hybrid_outer", "hybrid_middle", "hybrid_series"):
        assert f".subckt {name} a b vss" in text


def test_capacitor_coupling_is_study_only(targets):
    design = {key: targets.start.get(key, 60.0) for key in notch.design_keys("capacitor")}
    with pytest.raises(SynthesisError, match="capacitor"):
        notch.netlist_text(replace(targets, coupling="capacitor"), design, "test")
