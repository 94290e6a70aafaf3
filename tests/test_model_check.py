from pathlib import Path

import pytest

from ringfilter import model_check
from ringfilter.model_check import CheckError, compare, design_capacitance, read_figure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FF = 1e-15


# FIGURE FROM THE BANK FIT

def test_figure_is_read_in_farads():
    assert read_figure(CASES / "model_banks_command.log") == pytest.approx(11.6028 * FF, rel=1e-9)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        read_figure(tmp_path / "command.log")


@pytest.mark.parametrize("text", [
    "",
    "fit_z2_n1_155_c_ff = 19.8819\n",
    "group_a_cap_ff = 11.6\ngroup_a_cap_ff = 0\n",
    "group_a_cap_ff = nan\n",
    "group_a_cap_ff = 11,6\n",
])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(CheckError):
        read_figure(path)


# COMPARISON

@pytest.mark.parametrize("fitted, agree", [(12.0, True), (10.5, True), (13.5, True), (8.0, False), (16.0, False),
                                           (0.0, False), (-12.0, False), (24.0, False), (6.0, False)])
def test_comparison_against_the_design(fitted, agree):
    assert compare(fitted * FF, 12.0 * FF) is agree


def test_design_that_is_not_positive_fails():
    with pytest.raises(CheckError, match="not positive"):
        compare(12.0 * FF, -12.0 * FF)


# DESIGN VALUE

def test_design_value_of_a_drawn_unit(tmp_path):
    # group A as drawn from pass 1 of the loop, 46.20 um in 11 fingers
    params = tmp_path / "ring_params.sp"
    params.write_text(".param a_z2_wn=46.20u a_z2_ng=11\n")
    value = design_capacitance(ROOT / "design" / "targets.toml", params)
    assert value == pytest.approx(12.769 * FF, abs=0.001 * FF)


def test_design_value_of_the_landed_unit_is_read_from_the_netlist():
    value = design_capacitance(ROOT / "design" / "targets.toml", ROOT / "spice" / "ring_params.sp")
    assert 10 * FF < value < 16 * FF


def test_design_value_grows_with_the_unit(tmp_path):
    params = tmp_path / "ring_params.sp"
    values = []
    for width in ("46.20u", "92.40u"):
        params.write_text(f".param a_z2_wn={width} a_z2_ng=11\n")
        values.append(design_capacitance(ROOT / "design" / "targets.toml", params))
    assert 1.5 < values[1] / values[0] < 2.5


def test_params_without_the_width_fail(tmp_path):
    params = tmp_path / "ring_params.sp"
    params.write_text(".param a_z2_ng=11\n")
    with pytest.raises(CheckError, match="a_z2_wn"):
        design_capacitance(ROOT / "design" / "targets.toml", params)


def test_garbled_targets_fail(tmp_path):
    targets = tmp_path / "targets.toml"
    targets.write_text("[unit\n")
    with pytest.raises(CheckError):
        design_capacitance(targets, ROOT / "spice" / "ring_params.sp")


def test_unknown_corner_fails():
    with pytest.raises(CheckError, match="no corner"):
        design_capacitance(ROOT / "design" / "targets.toml", ROOT / "spice" / "ring_params.sp", corner="nokit")


# VERDICT

def run_main(monkeypatch, capsys, fitted):
    monkeypatch.setattr(model_check, "design_capacitance", lambda: 12.769 * FF)
    monkeypatch.setattr(model_check, "fitted_capacitance", fitted)
    code = model_check.main([])
    return code, capsys.readouterr()


def test_clean_tree_prints_its_figure_and_passes(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, lambda: 11.603 * FF)
    assert code == 0
    assert "group_a_cap_ff = 11.6" in out.out
    assert model_check.SAYS not in out.out


def test_moved_capacitance_prints_its_figure_and_fails(monkeypatch, capsys):
    code, out = run_main(monkeypatch, capsys, lambda: 0.0)
    assert code == 1
    assert "group_a_cap_ff = 0\n" in out.out
    assert model_check.SAYS in out.out


def test_check_that_cannot_run_is_no_verdict(monkeypatch, capsys):
    def broken():
        raise CheckError("signoff sim failed: the states with codes 00 and 01 are needed for the group A capacitance")
    code, out = run_main(monkeypatch, capsys, broken)
    assert code == 2
    assert "could not run" in out.err
    assert model_check.SAYS not in out.out + out.err
