import numpy as np
import pytest

from helpers import bench_script, write_raw

# A bias resistor and one NMOS of the macro, and a bench resistor that the figure must leave out.
MACRO = """\
supply cycle test deck
.subckt ring_filter bias gate vdd vss
xr vdd bias vss rppd w=0.5u l=20u b=0
xm bias gate vss vss sg13_lv_nmos w=1u l=0.13u
.ends ring_filter
xdut bias gate vdd 0 ring_filter
rbench vdd far 1k
.end
"""
NAMES = ["time", "v(vdd)", "v(bias)", "v(gate)", "v(far)"]
HIGH = 1.32
RAMP, HOLD, OFF, AFTER = 1e-6, 4e-6, 2e-6, 2e-6


def supply(time):
    knots = np.cumsum([0, RAMP, HOLD, RAMP, OFF, RAMP, AFTER])
    return np.interp(time, knots, [0, HIGH, HIGH, 0, 0, HIGH, HIGH])


def table(kicks, supply_wave=supply):
    """The bias node at the supply but for narrow kicks {time: volts}, the gate at ground, a far node at -5 V."""
    time = np.linspace(0, 3 * RAMP + HOLD + OFF + AFTER, 12001)
    vdd = supply_wave(time)
    bias = vdd.copy()
    for when, volts in kicks.items():
        bias = bias + volts * np.exp(-((time - when) / 20e-9) ** 2)
    return np.column_stack([time, vdd, bias, 0 * time, -5 + 0 * time])


def run(folder, kicks, supply_wave=supply, cell="ring_filter"):
    (folder / "run.sp").write_text(MACRO)
    write_raw(folder / "supply_cycle.raw", NAMES, table(kicks, supply_wave))
    return bench_script("supply_cycle_post").main(["--dir", str(folder), "--cell", cell])


def figures(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if not line.startswith("#"))}


@pytest.mark.parametrize("down, back, phase", [(0.35, 0.02, "down"), (0.30, 0.05, "return")])
def test_worst_phase_known_answer(tmp_path, capsys, down, back, phase):
    # One kick 0.2 us into power-down, where the supply has fallen to 1.056 V, and one at 10 us,
    # with the supply back at its held level.
    assert run(tmp_path, {5.2e-6: down, 10e-6: back}) == 0
    found = figures(capsys.readouterr().out)
    assert found["device_voltage_up_v"] == pytest.approx(HIGH, abs=1e-5)
    assert found["device_voltage_down_v"] == pytest.approx(0.8 * HIGH + down, abs=5e-3)
    assert found["device_voltage_return_v"] == pytest.approx(HIGH + back, abs=1e-3)
    assert found["device_voltage_max_v"] == found[f"device_voltage_{phase}_v"]


def test_bench_devices_left_out(tmp_path, capsys):
    # rbench spans 6.32 V and is not below the macro, so the figure is the held supply.
    assert run(tmp_path, {}) == 0
    assert figures(capsys.readouterr().out)["device_voltage_max_v"] == pytest.approx(HIGH, abs=1e-5)


def test_missing_raw_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(MACRO)
    assert bench_script("supply_cycle_post").main(["--dir", str(tmp_path)]) == 1
    assert "supply_cycle.raw" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(MACRO)
    (tmp_path / "supply_cycle.raw").write_bytes(b"Title: test\nNo. Variables: x\nBinary:\n")
    assert bench_script("supply_cycle_post").main(["--dir", str(tmp_path)]) == 1
    assert "header" in capsys.readouterr().err


def test_supply_that_never_falls_fails(tmp_path, capsys):
    assert run(tmp_path, {}, supply_wave=lambda time: np.minimum(time / RAMP, 1) * HIGH) == 1
    assert "never falls" in capsys.readouterr().err


def test_supply_that_stays_up_fails(tmp_path, capsys):
    half = lambda time: np.maximum(supply(time), np.where(time > RAMP, HIGH / 2, 0))
    assert run(tmp_path, {}, supply_wave=half) == 1
    assert "not off" in capsys.readouterr().err


def test_unknown_cell_fails(tmp_path, capsys):
    assert run(tmp_path, {}, cell="notch_path") == 1
    assert "notch_path" in capsys.readouterr().err
