import numpy as np
import pytest

from ringfilter import agreement, tap_fits
from ringfilter.states import BandState

STATES = [BandState("155", "00", 155e9), BandState("145", "01", 145e9)]
COLUMNS = "frequency v(z1_n1) v(z1_n1) v(z1_c) v(z1_c)"


def write_sweep(folder, state, pin, resistance, capacitance):
    frequency = np.linspace(110e9, 180e9, 71)
    own = resistance + 1 / (2j * np.pi * frequency * capacitance)
    other = own / 100
    columns = (own, other) if pin == "z1_n1" else (other, own)
    lines = [COLUMNS] + [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {b.real:.10e} {b.imag:.10e}"
                         for f, a, b in zip(frequency, *columns)]
    (folder / f"bank_{state}_{pin}.txt").write_text("\n".join(lines) + "\n")


def test_pin_impedances_take_each_pin_own_column(tmp_path):
    for state, capacitance in (("155", 12e-15), ("145", 30e-15)):
        write_sweep(tmp_path, state, "z1_n1", 0.8, capacitance)
        write_sweep(tmp_path, state, "z1_c", 0.03, 3e-15)
    found = tap_fits.pin_impedances(tmp_path, STATES)
    points = dict(found["145"]["z1_n1"])
    assert set(points) == set(tap_fits.POINTS_GHZ)
    assert points[150] == pytest.approx(0.8 + 1 / (2j * np.pi * 150e9 * 30e-15), rel=1e-6)
    assert dict(found["155"]["z1_c"])[110].imag == pytest.approx(-1 / (2 * np.pi * 110e9 * 3e-15), rel=1e-6)


def test_pin_without_its_column_fails(tmp_path):
    write_sweep(tmp_path, "155", "z1_n1", 0.8, 12e-15)
    text = (tmp_path / "bank_155_z1_n1.txt").read_text().replace("v(z1_n1)", "v(z1_x)")
    (tmp_path / "bank_155_z1_n1.txt").write_text(text)
    with pytest.raises(tap_fits.FitsError, match=r"no column v\(z1_n1\)"):
        tap_fits.pin_impedances(tmp_path, STATES[:1])


def test_missing_state_fails(tmp_path):
    write_sweep(tmp_path, "155", "z1_n1", 0.8, 12e-15)
    with pytest.raises(tap_fits.FitsError, match="no bank sweep of state 145"):
        tap_fits.pin_impedances(tmp_path, STATES)


def test_garbled_sweep_fails(tmp_path):
    write_sweep(tmp_path, "155", "z1_n1", 0.8, 12e-15)
    path = tmp_path / "bank_155_z1_n1.txt"
    path.write_text(path.read_text().replace("e+11", "x+11", 1))
    with pytest.raises(tap_fits.FitsError):
        tap_fits.pin_impedances(tmp_path, STATES[:1])


def test_agreement_fails_on_a_missing_run(tmp_path):
    with pytest.raises(agreement.AgreementError, match="cannot read"):
        agreement.run_figures(tmp_path / "tt")


def test_design_without_its_table_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("zc2_ohm = 80\n")
    with pytest.raises(agreement.AgreementError, match="no table"):
        agreement.read_design(path)
