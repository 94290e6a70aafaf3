import math
import os
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from helpers import bench_script
from ringfilter import hybrid, network
from ringfilter.synthesis import SynthesisError

ROOT = Path(__file__).resolve().parents[1]
TARGETS = ROOT / "design" / "notch_targets.toml"
LOSSY = dict(quality=20.0, quality_frequency=150e9, max_section_deg=10.0, wire_load=2e-15)


@pytest.fixture(scope="module")
def ideal():
    return hybrid.solve_ideal(140e9)


@pytest.fixture(scope="module")
def design():
    return hybrid.load_design(TARGETS)


def raw_table(**hybrid_keys):
    return {"hybrid": dict({"centre_ghz": 140.0}, **hybrid_keys),
            "line": {"quality": 20.0, "quality_ghz": 150.0, "max_section_deg": 5.0, "wire_load_ff": 2.0}}


# IDEAL DESIGN

def test_ideal_design_matches_isolates_and_splits_at_the_centre(ideal):
    s = hybrid.s_matrix(140e9, ideal)[0]
    assert abs(s[0, 0]) < 1e-6 and abs(s[3, 0]) < 1e-6
    assert abs(s[1, 0]) == pytest.approx(1 / math.sqrt(2), abs=1e-6)
    assert abs(s[2, 0]) == pytest.approx(1 / math.sqrt(2), abs=1e-6)
    assert np.degrees(np.angle(s[2, 0] / s[1, 0])) == pytest.approx(-90.0, abs=1e-4)


def test_ideal_solve_lands_on_the_exact_family(ideal):
    assert ideal.solved
    assert ideal.outer_ohm == pytest.approx(50 / (math.sqrt(2) - 1), rel=1e-6)
    assert ideal.series_ohm ** 2 == pytest.approx(ideal.middle_ohm * 50 / math.sqrt(2), rel=1e-6)


def test_held_middle_branch_fixes_the_series_arms():
    solved = hybrid.solve_ideal(140e9, held=("middle",))
    assert solved.middle_ohm == 55.0
    assert solved.series_ohm == pytest.approx(math.sqrt(55.0 * 50 / math.sqrt(2)), rel=1e-6)


def test_nothing_to_solve_when_every_impedance_is_held():
    with pytest.raises(SynthesisError, match="every impedance is held"):
        hybrid.solve_ideal(140e9, held=hybrid.ARMS)


# SYMMETRY AND RECIPROCITY

def test_lossy_hybrid_is_reciprocal_and_doubly_symmetric(design):
    s = hybrid.s_matrix(np.linspace(100e9, 190e9, 19), design)
    assert np.abs(s - np.swapaxes(s, 1, 2)).max() < 1e-12
    for first, second in ((0, 1), (0, 2), (0, 3)):
        assert np.abs(s[:, first, first] - s[:, second, second]).max() < 1e-12
    assert np.abs(s[:, 1, 0] - s[:, 3, 2]).max() < 1e-12
    assert np.abs(s[:, 2, 0] - s[:, 3, 1]).max() < 1e-12
    assert np.abs(s[:, 3, 0] - s[:, 2, 1]).max() < 1e-12


def test_lossy_hybrid_is_passive(design):
    s = hybrid.s_matrix(np.linspace(100e9, 190e9, 19), design)
    assert np.linalg.svd(s, compute_uv=False).max() < 1.0


# LOSSY LUMPED HYBRID

def test_targets_hold_the_band_solve_on_ten_degree_sections(design):
    assert (design.outer_ohm, design.middle_ohm, design.series_ohm, design.arm_deg) == (120.125, 54.157, 37.487, 91.216)
    assert not design.solved
    assert design.quality == 20.0 and design.max_section_deg == 10.0 and design.wire_load == pytest.approx(2e-15)
    assert [design.sections(arm)[0] for arm in hybrid.ARMS] == [9, 9, 9]


def test_lossy_hybrid_figures(design):
    figures = hybrid.figures(design)
    assert figures["isolation_worst_db"] > 21.6
    assert figures["return_loss_worst_db"] > 14.0
    assert figures["through_loss_centre_db"] == pytest.approx(1.07, abs=0.05)
    assert figures["imbalance_centre_db"] == pytest.approx(1.9, abs=0.1)
    assert figures["quadrature_centre_deg"] == pytest.approx(-90.0, abs=1.0)


def test_exact_centre_gives_up_the_band_edges(ideal):
    assert hybrid.figures(replace(ideal, **LOSSY))["isolation_worst_db"] < 16.0


def test_wire_loads_are_absorbed_by_shorter_arms(design):
    unloaded = replace(design, wire_load=0.0)
    assert all(theta == design.arm_deg for theta in unloaded.lengths_deg().values())
    assert all(theta < design.arm_deg for theta in design.lengths_deg().values())
    compensated = hybrid.figures(design)["isolation_centre_db"]
    assert compensated > 22.0


def test_lumped_arms_stay_close_to_distributed_lines_up_to_190_ghz(design):
    frequency = np.linspace(100e9, 190e9, 91)

    def distributed(frequency, design, arm):
        _, inductance, resistance, capacitance = network.section_values(
            design.impedance(arm), design.lengths_deg()[arm], design.centre_hz, design.quality,
            design.quality_frequency, 1000.0)
        omega = 2 * np.pi * frequency
        series, shunt = resistance + 1j * omega * inductance, 1j * omega * capacitance
        gamma, impedance = np.sqrt(series * shunt), np.sqrt(series / shunt)
        return np.stack([np.stack([np.cosh(gamma), impedance * np.sinh(gamma)], -1),
                         np.stack([np.sinh(gamma) / impedance, np.cosh(gamma)], -1)], -2)

    lumped = hybrid.s_matrix(frequency, design)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(hybrid, "arm_matrix", distributed)
        reference = hybrid.s_matrix(frequency, design)
    assert np.abs(lumped - reference).max() < 0.012


def test_plan_values_hold_less_isolation_and_path_match(design):
    plan = replace(design, outer_ohm=120.0, middle_ohm=55.0, series_ohm=37.5, arm_deg=90.0)
    assert hybrid.figures(plan)["isolation_worst_db"] == pytest.approx(20.66, abs=0.02)
    assert hybrid.path_return_loss_db(hybrid.s_matrix(np.linspace(110e9, 180e9, 71), plan)) < 10.0


# BAND SOLVE

def test_band_solve_widens_the_isolation_and_holds_the_path_match(design):
    plan = replace(design, outer_ohm=120.0, middle_ohm=55.0, series_ohm=37.5, arm_deg=90.0)
    band = hybrid.solve_band(plan, 10.0, starts=hybrid.BAND_STARTS[:1], evaluations=600)
    s = hybrid.s_matrix(np.linspace(110e9, 180e9, 71), band)
    assert band.solved
    assert hybrid.path_return_loss_db(s) > 9.95
    assert hybrid.figures(band)["isolation_worst_db"] > 21.5


def test_full_reflections_of_any_phase_cover_shorts_and_opens(design):
    s = hybrid.s_matrix(np.linspace(110e9, 180e9, 71), design)
    worst = hybrid.path_return_loss_db(s)
    for reflection in (-1.0, 1.0):
        assert worst <= (-hybrid.db(hybrid.terminated(s, reflection, reflection)[:, 0, 0])).min() + 1e-12


# ONE-SECTION CROSS-CHECK

@pytest.mark.parametrize("quality, expected", [(None, (14.36, 14.36)), (20.0, (14.78, 15.64))])
def test_one_section_hybrid_isolates_14_to_16_db_at_125_and_155_ghz(quality, expected):
    frequency = np.array([125e9, 155e9])

    def arm(impedance):
        if quality is None:
            chain = network.line(frequency, impedance, 90.0, 140e9)
        else:
            chain = network.lumped_line(frequency, impedance, 90.0, 140e9, quality, 150e9, 5.0)
        return network.two_port_admittance(chain)

    solution = network.Nodal(frequency, 4)
    series, shunt = arm(50 / math.sqrt(2)), arm(50.0)
    solution.two_port(0, 1, series)
    solution.two_port(3, 2, series)
    solution.two_port(0, 3, shunt)
    solution.two_port(1, 2, shunt)
    isolation = -hybrid.db(solution.s_parameters(ports=(0, 1, 2, 3))[:, 3, 0])
    assert isolation == pytest.approx(expected, abs=0.02)
    assert ((isolation > 14.0) & (isolation < 16.0)).all()


# TERMINATED HYBRID

def direct_two_port(frequency, design, load_2, load_3):
    """Ports 1 and 4 from the nodal matrix with the loads added at nodes 1 and 2 (None grounds it)."""
    solution = hybrid.nodal(frequency, design)
    kept = [0, 1, 2, 3, 4, 5]
    for node, load in ((1, load_2), (2, load_3)):
        if load is None:
            kept.remove(node)
        else:
            solution.shunt(node, load)
    solution.matrix = solution.matrix[:, kept][:, :, kept]
    return solution.s_parameters(ports=(kept.index(0), kept.index(3)))


def test_terminated_matches_a_direct_nodal_solution_with_shorts(design):
    frequency = np.linspace(100e9, 190e9, 31)
    path = hybrid.terminated(hybrid.s_matrix(frequency, design), -1.0, -1.0)
    assert np.abs(path - direct_two_port(frequency, design, None, None)).max() < 1e-9


def test_terminated_matches_a_direct_nodal_solution_with_unequal_loads(design):
    frequency = np.linspace(100e9, 190e9, 31)
    reflection_2 = 0.4 * np.exp(1j * np.linspace(0, 3, frequency.size))
    reflection_3 = -0.2 + 0.5j
    admittance_2 = (1 - reflection_2) / (1 + reflection_2) / 50
    admittance_3 = (1 - reflection_3) / (1 + reflection_3) / 50 * np.ones(frequency.size)
    path = hybrid.terminated(hybrid.s_matrix(frequency, design), reflection_2, reflection_3)
    assert np.abs(path - direct_two_port(frequency, design, admittance_2, admittance_3)).max() < 1e-9


def test_shorted_path_passes_with_the_double_pass_loss(ideal):
    lossy = replace(ideal, **LOSSY)
    s = hybrid.s_matrix(140e9, lossy)
    path = hybrid.terminated(s, -1.0, -1.0)[0]
    through = 10 * np.log10(abs(s[0, 1, 0]) ** 2 + abs(s[0, 2, 0]) ** 2)

    # The leak through the isolated port (about 37 dB down) adds to the double pass, so 0.2 dB.
    assert hybrid.db(path[1, 0]) == pytest.approx(2 * through, abs=0.2)
    assert hybrid.db(path[0, 0]) < -30


def test_matched_loads_leave_the_isolation(design):
    s = hybrid.s_matrix(np.linspace(110e9, 170e9, 13), design)
    path = hybrid.terminated(s, 0.0, 0.0)
    assert np.abs(path[:, 1, 0] - s[:, 3, 0]).max() < 1e-15


# TARGETS TABLE

def test_load_solves_the_impedances_left_out():
    design = hybrid.load(raw_table(middle_ohm=55.0), "test")
    assert design.solved and design.middle_ohm == 55.0
    assert design.outer_ohm == pytest.approx(120.71, abs=0.01)
    assert design.series_ohm == pytest.approx(44.10, abs=0.01)
    assert design.max_section_deg == 5.0


@pytest.mark.parametrize("table, message", [
    ({"line": {"quality": 20.0}}, "missing key 'hybrid'"),
    (raw_table(centre_ghz=-140.0), "centre_ghz must be positive"),
    (raw_table(series_ohm="37.5"), "series_ohm' must be a number"),
    (raw_table(max_section_deg=0.0), "max_section_deg must be positive"),
])
def test_load_rejects_bad_tables(table, message):
    with pytest.raises(SynthesisError, match=message):
        hybrid.load(table, "test")


# NETLIST

def test_line_subcircuits_follow_the_section_values(design):
    text = hybrid.line_subcircuits(design)
    for arm in hybrid.ARMS:
        count, inductance, resistance, capacitance = design.sections(arm)
        block = text.split(f".subckt hybrid_{arm} a b vss\n")[1].split(f".ends hybrid_{arm}")[0]
        rows = block.strip().splitlines()
        assert len(rows) == count
        assert rows[0].startswith("xs1 a n1 vss tline_section") and rows[-1].startswith(f"xs{count} n{count - 1} b vss")
        assert f"l={inductance:.5e} r={resistance:.5e} c={capacitance:.5e}" in rows[0]
    assert "* 85.456 degrees at 140 GHz, 120.12 ohm\n.subckt hybrid_outer" in text


def test_generated_parameters_hold_the_current_arms(design):
    generated = (ROOT / "spice" / "notch_params.sp").read_text()
    assert generated.startswith("* Generated by `python3 -m ringfilter.notch")
    assert hybrid.line_subcircuits(design) in generated


# BENCH

def test_post_prints_the_figures(tmp_path, design, capsys):
    frequency = hybrid.sweep_frequency()
    column = hybrid.s_matrix(frequency, design)[:, :, 0]
    table = np.column_stack([frequency] + [part for port in range(4) for part in (column[:, port].real, column[:, port].imag)])
    header = " ".join(bench_script("notch_hybrid_post").HEADER)
    np.savetxt(tmp_path / "notch_hybrid.txt", table, header=header, comments="")
    assert bench_script("notch_hybrid_post").main(["--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["isolation_worst_db"]) == pytest.approx(hybrid.figures(design)["isolation_worst_db"], abs=1e-4)


def test_post_fails_on_a_garbled_sweep(tmp_path, capsys):
    (tmp_path / "notch_hybrid.txt").write_text("frequency s21\n1 2\n")
    assert bench_script("notch_hybrid_post").main(["--dir", str(tmp_path)]) == 1
    assert "first line must be the header" in capsys.readouterr().err


def test_ngspice_bench_agrees_with_the_model(tmp_path, design):
    """The bench run by ngspice alone, with the kit's capacitor library that signoff would put in front."""
    (tmp_path / "benches").mkdir()
    title, body = (ROOT / "benches" / "notch_hybrid.sp").read_text().split("\n", 1)
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerCAP.lib"
    (tmp_path / "benches" / "notch_hybrid.sp").write_text(f"{title}\n.lib {library} cap_typ\n{body}")
    (tmp_path / "spice").symlink_to(ROOT / "spice")
    ran = subprocess.run(["ngspice", "-b", "benches/notch_hybrid.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    frequency, column = bench_script("notch_hybrid_post").read_sweep(tmp_path / "notch_hybrid.txt")
    assert np.abs(column - hybrid.s_matrix(frequency, design)[:, :, 0]).max() < 1e-4


def test_report_gives_both_designs_and_the_reflecting_path(design):
    report = hybrid.report_text(design)
    assert "| centre solve, lossless | 120.71 | 53.97 | 43.68 | 14.36 |" in report
    assert "| this design, lumped | 120.12 | 54.16 | 37.49 | 21.69 |" in report
    assert "| this design, lumped | any full reflection | 10.00 |" in report
