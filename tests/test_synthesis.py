import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from ringfilter import network, solver, synthesis

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "targets.toml"


# EQUIVALENT IMPEDANCE AND C_N

@pytest.mark.parametrize("position, expected", [(0.0, 40.77), (1.0, 48.98)])
def test_equivalent_impedance_at_135_ghz(position, expected):
    capacitance = network.tuning_capacitance(50.0, 135e9, 155e9, position)
    matrix = network.loaded_line(135e9, 50.0, 90.0, 155e9, position, capacitance)
    assert abs(matrix[0, 0]) < 1e-9
    assert network.equivalent_impedance(matrix).real == pytest.approx(expected, abs=0.05)


def test_equivalent_impedance_rises_with_position():
    values = []
    for position in np.linspace(0, 1, 6):
        capacitance = network.tuning_capacitance(50.0, 135e9, 155e9, position)
        values.append(network.equivalent_impedance(network.loaded_line(135e9, 50.0, 90.0, 155e9, position, capacitance)).real)
    assert all(later > earlier for earlier, later in zip(values, values[1:]))


@pytest.mark.parametrize("position", [0.0, 0.3, 1.0])
def test_capacitance_is_zero_without_shift(position):
    assert network.tuning_capacitance(50.0, 155e9, 155e9, position, steps=4) == pytest.approx(0.0, abs=1e-20)


def test_closed_forms_agree_with_chain_matrix():
    theta = math.pi / 2 * 135 / 155
    for position in (0.25, 0.5, 0.75):
        capacitance = network.tuning_capacitance(50.0, 135e9, 155e9, position)
        normalized = 2 * math.pi * 135e9 * 50.0 * capacitance
        assert network.normalized_capacitance_closed_form(theta, position) == pytest.approx(normalized, rel=1e-6)
        chain = network.equivalent_impedance(network.loaded_line(135e9, 50.0, 90.0, 155e9, position, capacitance)).real
        assert network.equivalent_impedance_closed_form(50.0, theta, position, normalized) == pytest.approx(chain, rel=1e-6)


def test_published_cell_matches_at_155_ghz_with_zeros_at_123_and_179():
    frequency = np.array([123.1e9, 155.15e9, 179.3e9])
    nodal = network.Nodal(frequency, 8)
    arms = ((0, 1, 29.6, 29.9, 4), (1, 2, 50.0, 22.7, 5), (2, 3, 29.6, 29.9, 6), (3, 0, 50.0, 22.7, 7))
    for first, last, impedance, theta, centre in arms:
        piece = network.two_port_admittance(network.line(frequency, impedance, theta, 155e9))
        nodal.two_port(first, centre, piece)
        nodal.two_port(centre, last, piece)
        nodal.shunt(centre, 2j * np.pi * frequency * 40.4e-15)
    s = nodal.s_parameters()
    transmission = 20 * np.log10(abs(s[:, 1, 0]))
    assert 20 * np.log10(abs(s[1, 0, 0])) < -60
    assert transmission[0] < -60 and transmission[2] < -60


def test_lumped_line_matches_quarter_wave():
    matrix = network.lumped_line(np.array([155e9]), 50.0, 90.0, 155e9, quality=1e9, max_section_deg=1.0)
    assert abs(matrix[0, 0, 0]) < 2e-3
    assert abs(matrix[0, 0, 1]) == pytest.approx(50.0, rel=1e-3)


# TARGETS FILE ERRORS

FIGURES = ROOT / "design" / "unit_figures.toml"


def _copy(tmp_path, edit, edit_figures=lambda text: text):
    path = tmp_path / "targets.toml"
    path.write_text(edit(TARGETS.read_text()))
    (tmp_path / "unit_figures.toml").write_text(edit_figures(FIGURES.read_text()))
    return path


def test_targets_load():
    targets = synthesis.load_targets(TARGETS)
    assert [state.code for state in targets.states] == ["00", "01", "10", "11"]


def test_missing_file_fails(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="cannot read"):
        synthesis.load_targets(tmp_path / "absent.toml")


@pytest.mark.parametrize("old, new, message", [
    ("quality = 20.0\n", "", "missing key 'quality'"),
    ("[line]", "[line", "garbled TOML"),
    ("quality = 20.0", 'quality = "twenty"', "'quality' must be a number"),
    ('code = "01"', 'code = "00"', "code must be a new two-bit string"),
    ("tap_run_um = 5.0", "tap_run_um = -5.0", "tap_run_um = -5.0 must be positive"),
])
def test_bad_targets_fail(tmp_path, old, new, message):
    path = _copy(tmp_path, lambda text: text.replace(old, new))
    with pytest.raises(synthesis.SynthesisError, match=message):
        synthesis.load_targets(path)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("coff_155_ff = ", "coff_155_ff = -", 1), "negative capacitance, coff_155_ff"),
    (lambda text: text.replace("[corner.tt]", "[corner.typical]"), "missing key 'corner.tt'"),
    (lambda text: text.replace("con_135_mim_ff", "con_135_mim", 1), "missing key 'con_135_mim_ff'"),
    (lambda text: text.replace("[corner.tt]", "[corner.tt"), "garbled TOML"),
])
def test_bad_unit_figures_fail(tmp_path, edit, message):
    path = _copy(tmp_path, lambda text: text, edit)
    with pytest.raises(synthesis.SynthesisError, match=message):
        synthesis.load_targets(path)


def test_missing_unit_figures_fail(tmp_path):
    path = _copy(tmp_path, lambda text: text)
    (tmp_path / "unit_figures.toml").unlink()
    with pytest.raises(synthesis.SynthesisError, match="cannot read the unit figures"):
        synthesis.load_targets(path)


def test_negative_design_capacitance_fails():
    targets = synthesis.load_targets(TARGETS)
    design = dict(targets.start, cm_z2_ff=-1.0)
    with pytest.raises(synthesis.SynthesisError, match="negative capacitance: Cm of the z2 arms"):
        synthesis.check_design(design, targets.groups)


def test_command_reports_error_and_writes_nothing(tmp_path, capsys):
    path = _copy(tmp_path, lambda text: text.replace("[published_cell]", "[cell]"))
    netlist = tmp_path / "params.sp"
    assert synthesis.main([str(path), "--netlist", str(netlist), "--touchstone", str(tmp_path),
                           "--report", str(tmp_path / "report.md")]) == 1
    assert "missing key 'published_cell'" in capsys.readouterr().err
    assert not netlist.exists()


# RING MODEL

def test_unit_admittance_is_affine_in_scale():
    targets = synthesis.load_targets(TARGETS)
    unit = targets.corners["tt"]
    for on, (reference, small), frequency in ((True, (unit.on, unit.on_small), 135e9), (False, (unit.off, unit.off_small), 155e9)):
        for scale, (capacitance, quality) in ((1.0, reference), (unit.small_scale, small)):
            admittance = unit.admittance(np.array([frequency]), scale, on)[0]
            assert admittance.imag / (2 * np.pi * frequency) == pytest.approx(capacitance, rel=1e-9)
            assert admittance.imag / admittance.real == pytest.approx(quality, rel=1e-9)


def test_unit_mim_share_scales_only_that_share():
    targets = synthesis.load_targets(TARGETS)
    unit = targets.corners["tt"]
    frequency = np.array([135e9])
    plain = unit.admittance(frequency, 1.0, True)[0]
    larger = unit.admittance(frequency, 1.0, True, mim=1.1)[0]
    assert 0 < unit.mim_share_on < 1
    assert larger.imag / plain.imag == pytest.approx(1 + 0.1 * unit.mim_share_on, rel=1e-9)
    assert larger.real == pytest.approx(plain.real, rel=1e-9)


def test_mim_share_of_states_lies_between_zero_and_one():
    targets = synthesis.load_targets(TARGETS)
    shares = {state.name: synthesis.mim_share(targets, targets.start, state) for state in targets.states}
    assert all(0 < share < 1 for share in shares.values())
    assert shares["135narrow"] > shares["155"]


def test_sizes_lie_on_the_drawing_grid():
    targets = synthesis.load_targets(TARGETS)
    for scale in (0.05, 0.1573, 0.33, 1.0):
        size = synthesis.unit_size(targets, scale)
        finger_nm = size["wn"] / size["ng"] * 1000
        assert finger_nm == pytest.approx(round(finger_nm / 10) * 10, abs=1e-6)
        for side in ("ct_side", "cb_side"):
            assert size[side] * 100 == pytest.approx(round(size[side] * 100), abs=1e-6)
            assert size[side] >= 1.15
        assert size["wn"] == pytest.approx(scale * targets.unit["wn_um"], rel=0.05)


def test_netlist_carries_tap_runs_and_offsets():
    targets = synthesis.load_targets(TARGETS)
    text = synthesis.netlist_text(targets, targets.start, "test")
    assert ".subckt tap_run a b vss" in text
    offset = targets.start["theta_z1_deg"] * targets.start["p_narrow"] * targets.layout["um_per_degree"]
    assert f".param z1_tap_offset={offset:.2f}u" in text


@pytest.mark.parametrize("asked, held", [(149.0, 80.0), (12.0, 20.0), (55.0, 55.0)])
def test_z2_impedance_is_held_to_what_can_be_drawn(asked, held):
    targets = synthesis.load_targets(TARGETS)
    space = solver.Space(targets)
    assert space.design(space.vector(dict(targets.start, zc2_ohm=asked)))["zc2_ohm"] == pytest.approx(held)


def test_solved_start_meets_centres_at_tt():
    targets = synthesis.load_targets(TARGETS)
    design = solver.Space(targets).design(solver.Space(targets).vector(targets.start))
    for state in targets.states:
        result = synthesis.solve_state(targets, design, state, "tt")
        assert result.centre_error_pct < 2.0, state.name


# DRAWN SIZES AND PIN FITS

def test_held_size_is_kept_within_one_step():
    targets = synthesis.load_targets(TARGETS)
    free = synthesis.unit_size(targets, 0.42)
    held = dict(free, ng=free["ng"] + 1, wn=free["wn"] + 0.5)
    kept = synthesis.unit_size(targets, 0.42, held)
    assert kept["ng"] == held["ng"]
    assert kept["ct_side"] == free["ct_side"]


def test_held_size_moves_two_fingers_to_keep_parity():
    targets = synthesis.load_targets(TARGETS)
    held = dict(synthesis.unit_size(targets, 0.4), ng=10)
    moved = synthesis.unit_size(targets, 0.52, held)
    assert moved["ng"] % 2 == 0 and moved["ng"] == 12
    assert moved["wn"] == pytest.approx(0.52 * targets.unit["wn_um"], rel=0.05)


def test_held_mim_side_is_kept_within_one_grid_step():
    targets = synthesis.load_targets(TARGETS)
    free = synthesis.unit_size(targets, 0.3)
    held = dict(free, ct_side=free["ct_side"] + 0.01, cb_side=free["cb_side"] + 0.03)
    kept = synthesis.unit_size(targets, 0.3, held)
    assert kept["ct_side"] == held["ct_side"]
    assert kept["cb_side"] == free["cb_side"]


def test_held_sizes_read_from_the_netlist(tmp_path):
    targets = synthesis.load_targets(TARGETS)
    path = tmp_path / "ring_params.sp"
    path.write_text(synthesis.netlist_text(targets, targets.start, "test"))
    held = synthesis.held_sizes(path)
    assert set(held) == {(group, arm) for group, entry in targets.groups.items() for arm in entry.arms}
    assert synthesis.held_sizes(tmp_path / "none.sp") == {}


def _fits_text(targets, design, extra_ff=0.0, pin="z2_n1b"):
    """Pin sweeps equal to the synthesis's own model of design, with extra_ff more at one pin."""
    lines = ["[design]"] + [f"{key} = {value!r}" for key, value in design.items()]
    frequency = np.arange(110e9, 181e9, 10e9)
    omega = 2 * np.pi * frequency
    for corner, unit in targets.corners.items():
        for state in targets.states:
            lines.append(f'[corner.{corner}."{state.name}"]')
            for arm in synthesis.ARMS:
                pins = {"c": 1j * omega * design[f"cm_{arm}_ff"] * 1e-15 * unit.mim_factor}
                for tap in ("narrow1", "wide1"):
                    for group in synthesis.tap_groups(targets, arm, tap):
                        pins[synthesis.pin_name(targets, arm, tap, group)] = unit.admittance(
                            frequency, design[f"scale_{group}_{arm}"], group in state.groups)
                for name, admittance in pins.items():
                    if f"{arm}_{name}" == pin:
                        admittance = admittance + 1j * omega * extra_ff * 1e-15
                    impedance = 1 / admittance
                    points = ", ".join(f"[{f / 1e9:g}, {z.real:.9g}, {z.imag:.9g}]" for f, z in zip(frequency, impedance))
                    names = [name] if name == "c" else [name, name[0] + "2" + name[2:]]
                    lines += [f"{arm}_{each} = [{points}]" for each in names]
    return "\n".join(lines) + "\n"


def _with_fits(tmp_path, text):
    (tmp_path / "tap_fits.toml").write_text(text)
    return _copy(tmp_path, lambda targets: targets)


def _plain():
    targets = synthesis.load_targets(TARGETS)
    targets.fits = None
    return targets


def test_fits_equal_to_the_model_change_nothing(tmp_path):
    plain = _plain()
    fitted = synthesis.load_targets(_with_fits(tmp_path, _fits_text(plain, plain.start)))
    state = plain.states[0]
    before = synthesis.solve_state(plain, plain.start, state, "tt").passband.centre_hz
    after = synthesis.solve_state(fitted, plain.start, state, "tt").passband.centre_hz
    assert after == pytest.approx(before, rel=2e-4)


def test_a_larger_fitted_pin_lowers_the_centre(tmp_path):
    plain = _plain()
    fitted = synthesis.load_targets(_with_fits(tmp_path, _fits_text(plain, plain.start, extra_ff=2.0)))
    state = plain.states[0]
    before = synthesis.solve_state(plain, plain.start, state, "tt").passband.centre_hz
    after = synthesis.solve_state(fitted, plain.start, state, "tt").passband.centre_hz
    assert after < before * 0.995


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('[corner.tt."155"]', '[corner.tt."156"]'), "missing key '155'"),
    (lambda text: text.replace("[design]", "[drawn]"), "missing key 'design'"),
    (lambda text: text.replace("z1_c = [[110, ", "z1_c = [[110, 1, ", 1), re.escape("must be a list of [GHz")),
    (lambda text: text.replace("z1_c = [[110, 0, -", "z1_c = [[110, 0, ", 1), "lossy capacitance"),
    (lambda text: text + "garbled = [", "garbled TOML"),
])
def test_bad_fits_fail(tmp_path, edit, message):
    plain = _plain()
    path = _with_fits(tmp_path, edit(_fits_text(plain, plain.start)))
    with pytest.raises(synthesis.SynthesisError, match=message):
        synthesis.load_targets(path)


# FOOTPRINTS

def test_wide_taps_are_held_inside_the_arm():
    targets = synthesis.load_targets(TARGETS)
    design = solver.Space(targets).design(solver.Space(targets).vector(dict(targets.start, p_wide=0.99)))
    half = design["theta_z2_deg"] * targets.layout["um_per_degree"]
    assert synthesis.tap_offset(targets, design, "z2", "wide") + 0.52 <= half
    synthesis.check_footprints(targets, design)


def test_a_grown_wide_unit_fails_before_drawing():
    targets = synthesis.load_targets(TARGETS)
    design = solver.Space(targets).design(solver.Space(targets).vector(dict(targets.start, scale_w_z2=0.9)))
    with pytest.raises(synthesis.SynthesisError, match="arm_bank_z2 cannot be drawn.*closer than"):
        synthesis.check_footprints(targets, design)


def test_drawn_offset_of_the_wide_tap_is_its_strap_centre_plus_the_landing():
    targets = synthesis.load_targets(TARGETS)
    design = solver.Space(targets).design(solver.Space(targets).vector(targets.start))
    electrical = design["theta_z2_deg"] * design["p_wide"] * targets.layout["um_per_degree"]
    assert synthesis.tap_offset(targets, design, "z2", "wide") == pytest.approx(electrical + 1.0)
    assert synthesis.tap_offset(targets, design, "z2", "narrow") == pytest.approx(
        design["theta_z2_deg"] * design["p_narrow"] * targets.layout["um_per_degree"])
