import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ringfilter.measure import MeasurementError
from ringfilter.notch_measure import (NotchLostError, measure_notch, notch, worst_loss_db,
                                      worst_return_loss_db)

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "notch_sparam_post.py"
NOTCH_TARGETS = ROOT / "tests" / "cases" / "notch_targets_states.toml"
RING_TARGETS = ROOT / "tests" / "cases" / "targets_states.toml"
GHZ = 1e9
FIGURE = re.compile(r"([a-z_0-9]+) = (-?\d+(?:\.\d+)?)")
RING_CENTRES_HZ = [135 * GHZ, 145 * GHZ, 155 * GHZ]


# RESPONSES

def grid(start_ghz=100.0, stop_ghz=190.0, step_ghz=0.25):
    return np.arange(start_ghz, stop_ghz + step_ghz / 2, step_ghz) * GHZ


def uneven_grid(start_ghz=100.0, stop_ghz=190.0, count=400, seed=11):
    inner = np.random.default_rng(seed).uniform(start_ghz, stop_ghz, count - 2)
    return np.unique(np.concatenate([[start_ghz, stop_ghz], inner])) * GHZ


def resonant_notch(frequency, centre_ghz, absorbed, quality):
    """|S21| is 1 - absorbed at the centre and rises towards 1 with the loaded quality factor."""
    detuning = frequency / (centre_ghz * GHZ) - centre_ghz * GHZ / frequency
    return 1 - absorbed / (1 + 1j * quality * detuning)


def loss_db(response):
    return -20 * math.log10(abs(response))


def matched(frequency, return_loss_db):
    return 10 ** (-return_loss_db / 20) * np.exp(1j * frequency / (10 * GHZ))


def dip(frequency, floor_db, at_ghz, width_ghz, base_db=25.0):
    """A reflection of base_db return loss with one Gaussian dip to floor_db."""
    shape = np.exp(-((frequency / GHZ - at_ghz) / width_ghz) ** 2)
    return 10 ** (-(base_db - (base_db - floor_db) * shape) / 20) + 0j


# NOTCH

def test_resonant_notch():
    frequency = grid()
    s21 = resonant_notch(frequency, 144.37, 0.9, 8.0)
    found = notch(frequency, s21)

    # 0.25 GHz steps against a notch about 36 GHz wide at 3 dB
    assert found.centre_hz / GHZ == pytest.approx(144.37, abs=0.01)
    assert found.depth_db == pytest.approx(20.0, abs=0.02)

    result = measure_notch(frequency, s21, matched(frequency, 20.0), matched(frequency, 18.0), 145 * GHZ,
                           RING_CENTRES_HZ)
    expected = {centre: loss_db(resonant_notch(centre, 144.37, 0.9, 8.0)) for centre in RING_CENTRES_HZ}
    for centre, loss in result.losses_db.items():
        assert loss == pytest.approx(expected[centre], abs=0.01)
    assert result.rejection_db == pytest.approx(expected[145 * GHZ], abs=0.01)
    assert result.offset_pct == pytest.approx(100 * (144.37 - 145) / 145, abs=0.01)
    assert result.error_pct == pytest.approx(-result.offset_pct)
    assert result.return_loss_db == pytest.approx(18.0, abs=1e-9)
    assert result.far_loss_db is None
    assert result.near_loss_db == pytest.approx(max(expected[135 * GHZ], expected[155 * GHZ]), abs=0.01)


def test_far_and_near_centres():
    frequency = grid()
    s21 = resonant_notch(frequency, 155.0, 0.9, 8.0)
    result = measure_notch(frequency, s21, matched(frequency, 20.0), matched(frequency, 20.0), 155 * GHZ,
                           RING_CENTRES_HZ)

    assert result.far_loss_db == pytest.approx(loss_db(resonant_notch(135 * GHZ, 155.0, 0.9, 8.0)), abs=0.01)
    assert result.near_loss_db == pytest.approx(loss_db(resonant_notch(145 * GHZ, 155.0, 0.9, 8.0)), abs=0.01)


def test_parabola_in_db_is_exact():
    frequency = uneven_grid()
    level_db = -23.5 + 0.8 * (frequency / GHZ - 141.234) ** 2
    found = notch(frequency, 10 ** (level_db / 20))

    assert found.centre_hz / GHZ == pytest.approx(141.234, abs=1e-6)
    assert found.depth_db == pytest.approx(23.5, abs=1e-6)


@pytest.mark.parametrize("centre_ghz", [145.7, 145.3, 144.9])
def test_parabola_between_grid_points(centre_ghz):
    frequency = grid(step_ghz=2.0)
    s21 = resonant_notch(frequency, centre_ghz, 0.9, 8.0)
    nearest = int(np.argmin(abs(s21)))
    found = notch(frequency, s21)

    assert abs(found.centre_hz / GHZ - centre_ghz) < 0.25
    assert abs(found.centre_hz / GHZ - centre_ghz) < abs(frequency[nearest] / GHZ - centre_ghz)
    assert abs(found.depth_db - 20.0) < abs(loss_db(s21[nearest]) - 20.0)


@pytest.mark.parametrize("centre_ghz, end", [(95.0, "first"), (200.0, "last")])
def test_notch_on_a_sweep_end(centre_ghz, end):
    frequency = grid()

    with pytest.raises(NotchLostError, match=f"state 155: .*on the {end} point of the sweep"):
        notch(frequency, resonant_notch(frequency, centre_ghz, 0.9, 8.0), state="155")


def test_lost_notch_is_a_measurement_error():
    assert issubclass(NotchLostError, MeasurementError)


# WORST OVER A BAND

@pytest.mark.parametrize("order", [1, -1])
def test_return_loss_worst_of_either_port(order):
    frequency = uneven_grid()
    worse, better = dip(frequency, 11.0, 123.0, 4.0), dip(frequency, 14.0, 160.0, 4.0)
    s11, s22 = (worse, better)[::order]

    assert worst_return_loss_db(frequency, s11, s22) == pytest.approx(11.0, abs=0.05)


def test_return_loss_ignores_the_sweep_outside_the_band():
    frequency = uneven_grid()
    s11 = dip(frequency, 4.0, 186.0, 2.0)
    s22 = dip(frequency, 3.0, 104.0, 2.0)

    assert worst_return_loss_db(frequency, s11, s22) == pytest.approx(25.0, abs=0.05)


@pytest.mark.parametrize("slope_db_per_ghz, worst_ghz", [(0.05, 160.0), (-0.05, 130.0)])
def test_loss_off_worst_at_either_end(slope_db_per_ghz, worst_ghz):
    frequency = uneven_grid()
    level_db = -1.0 - slope_db_per_ghz * (frequency / GHZ - 145.0)
    loss = worst_loss_db(frequency, 10 ** (level_db / 20))

    # the loss keeps rising outside 130 to 160 GHz, and the band's end is read between samples
    assert loss == pytest.approx(1.0 + abs(slope_db_per_ghz) * abs(worst_ghz - 145.0), abs=1e-9)


@pytest.mark.parametrize("start_ghz, stop_ghz", [(115.0, 190.0), (100.0, 175.0)])
def test_band_outside_the_sweep(start_ghz, stop_ghz):
    frequency = grid(start_ghz, stop_ghz)
    flat = matched(frequency, 20.0)

    with pytest.raises(MeasurementError, match="does not cover 110 to 180 GHz"):
        worst_return_loss_db(frequency, flat, flat)


# POST SCRIPT

STATES = {  # notch centre, absorbed share, loaded quality, return loss of S11 and of S22
    "155": (154.0, 0.92, 8.0, 16.0, 13.0),
    "145": (146.5, 0.9, 6.0, 15.0, 17.0),
    "135": (134.0, 0.85, 3.0, 12.5, 14.0),
}
OFF_TILT_DB_PER_GHZ = 0.02
TARGET_GHZ = {"155": 155.0, "145": 145.0, "135": 135.0}


def write_sweep(path, frequency, s21, s11, s22):
    lines = [" frequency       s21             s21             s11             s11             s22             s22"]
    for row in zip(frequency, s21.real, s21.imag, s11.real, s11.imag, s22.real, s22.imag):
        lines.append(" " + "  ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def off_response(frequency):
    return 10 ** ((-1.5 - OFF_TILT_DB_PER_GHZ * (frequency / GHZ - 145.0)) / 20) + 0j


def write_states(folder, states=STATES, frequency=None):
    frequency = grid() if frequency is None else frequency
    for name, (centre, absorbed, quality, return_s11, return_s22) in states.items():
        write_sweep(folder / f"notch_sparam_{name}.txt", frequency, resonant_notch(frequency, centre, absorbed, quality),
                    matched(frequency, return_s11), matched(frequency, return_s22))
    write_sweep(folder / "notch_sparam_off.txt", frequency, off_response(frequency), matched(frequency, 19.0),
                matched(frequency, 18.5))


def run_post(folder, environment=None):
    command = [sys.executable, str(POST), "--targets", str(NOTCH_TARGETS), "--ring-targets", str(RING_TARGETS)]
    if folder is not None:
        command += ["--dir", str(folder)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=environment, timeout=120)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        assert match[1] not in figures
        figures[match[1]] = float(match[2])
    return figures


def test_post_figures(tmp_path):
    write_states(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    figures = parse_figures(done.stdout)

    for name, (centre, absorbed, quality, return_s11, return_s22) in STATES.items():
        target = TARGET_GHZ[name]
        offset = 100 * (centre - target) / target
        assert figures[f"notch_centre_{name}_ghz"] == pytest.approx(centre, abs=0.01)
        assert figures[f"notch_offset_{name}_pct"] == pytest.approx(offset, abs=0.01)
        assert figures[f"notch_error_{name}_pct"] == pytest.approx(abs(offset), abs=0.01)
        assert figures[f"notch_depth_{name}_db"] == pytest.approx(-20 * math.log10(1 - absorbed), abs=0.02)
        assert figures[f"rejection_{name}_db"] == pytest.approx(
            loss_db(resonant_notch(target * GHZ, centre, absorbed, quality)), abs=0.01)
        for ring in (135, 145, 155):
            assert figures[f"loss_{name}_at_{ring}_db"] == pytest.approx(
                loss_db(resonant_notch(ring * GHZ, centre, absorbed, quality)), abs=0.01)
        assert figures[f"return_loss_{name}_db"] == pytest.approx(min(return_s11, return_s22), abs=1e-4)

    assert figures["notch_offset_155_pct"] < 0 < figures["notch_offset_145_pct"]
    assert figures["loss_155_far_db"] == pytest.approx(figures["loss_155_at_135_db"])
    assert figures["loss_135_far_db"] == pytest.approx(figures["loss_135_at_155_db"])
    assert "loss_145_far_db" not in figures
    assert figures["loss_155_near_db"] == pytest.approx(figures["loss_155_at_145_db"])
    assert figures["loss_135_near_db"] == pytest.approx(figures["loss_135_at_145_db"])
    assert figures["loss_145_near_db"] == pytest.approx(max(figures["loss_145_at_135_db"],
                                                            figures["loss_145_at_155_db"]))

    assert figures["loss_off_db"] == pytest.approx(1.5 + OFF_TILT_DB_PER_GHZ * 15.0, abs=1e-4)
    assert figures["return_loss_off_db"] == pytest.approx(18.5, abs=1e-4)
    assert figures["return_loss_worst_db"] == pytest.approx(12.5, abs=1e-4)
    assert figures["notch_depth_worst_db"] == pytest.approx(-20 * math.log10(0.15), abs=0.02)
    assert figures["notch_error_worst_pct"] == pytest.approx(100 * 1.5 / 145, abs=0.01)
    assert figures["rejection_worst_db"] == pytest.approx(min(figures[f"rejection_{name}_db"] for name in STATES))
    assert [name for name in figures if "_off_" in name] == ["loss_off_db", "return_loss_off_db"]


def test_post_reads_signoff_dir(tmp_path):
    write_states(tmp_path)
    done = run_post(None, environment={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})

    assert done.returncode == 0, done.stderr
    assert "notch_depth_worst_db" in parse_figures(done.stdout)


def assert_fails(done, *causes):
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("Error: notch sparam post: ")
    for cause in causes:
        assert cause in done.stderr


def garble(path, line_index, change):
    lines = path.read_text().splitlines()
    lines[line_index] = change(lines[line_index])
    path.write_text("\n".join(lines) + "\n")


def test_post_without_run_folder():
    assert_fails(run_post(None, environment={"PATH": "/usr/bin:/bin"}), "SIGNOFF_DIR")


def test_post_missing_file(tmp_path):
    write_states(tmp_path)
    (tmp_path / "notch_sparam_off.txt").unlink()

    assert_fails(run_post(tmp_path), "notch_sparam_off.txt", "cannot read")


def test_post_wrong_header(tmp_path):
    write_states(tmp_path)
    garble(tmp_path / "notch_sparam_145.txt", 0, lambda line: line.replace("s22", "s12", 1))

    assert_fails(run_post(tmp_path), "notch_sparam_145.txt", "header")


def test_post_garbled_row(tmp_path):
    write_states(tmp_path)
    garble(tmp_path / "notch_sparam_135.txt", 40, lambda line: line[:60] + " ** garbled")

    assert_fails(run_post(tmp_path), "notch_sparam_135.txt", "line 41 is not seven numbers")


def test_post_short_row(tmp_path):
    write_states(tmp_path)
    garble(tmp_path / "notch_sparam_135.txt", 12, lambda line: " ".join(line.split()[:5]))

    assert_fails(run_post(tmp_path), "notch_sparam_135.txt", "line 13 is not seven numbers")


def test_post_nan(tmp_path):
    write_states(tmp_path)
    garble(tmp_path / "notch_sparam_155.txt", 7, lambda line: " ".join(line.split()[:3] + ["nan"] + line.split()[4:]))

    assert_fails(run_post(tmp_path), "notch_sparam_155.txt", "line 8 holds NaN")


def test_post_falling_frequency(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "notch_sparam_off.txt"
    lines = path.read_text().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    path.write_text("\n".join(lines) + "\n")

    assert_fails(run_post(tmp_path), "notch_sparam_off.txt", "line 22: the frequency", "does not rise")


def test_post_short_sweep(tmp_path):
    write_states(tmp_path, frequency=grid(100.0, 175.0))

    assert_fails(run_post(tmp_path), "does not cover 110 to 180 GHz")


def test_post_notch_on_a_sweep_end(tmp_path):
    states = dict(STATES, **{"135": (100.0, 0.9, 3.0, 14.0, 14.0)})
    write_states(tmp_path, states=states)
    done = run_post(tmp_path)

    assert done.returncode == 0, done.stderr
    assert "state 135 has no notch" in done.stderr
    assert "first point of the sweep" in done.stderr
    figures = parse_figures(done.stdout)
    assert not [name for name in figures if "_135_" in name.replace("_at_135_", "_at_")]
    assert "loss_155_at_135_db" in figures
    assert not [name for name in figures if "worst" in name]
    assert figures["notch_centre_155_ghz"] == pytest.approx(154.0, abs=0.01)
    assert "loss_off_db" in figures


def test_post_without_any_notch(tmp_path):
    write_states(tmp_path, states={name: (192.0, 0.9, 8.0, 14.0, 14.0) for name in STATES})

    assert_fails(run_post(tmp_path), "no state has a notch")


# NGSPICE OUTPUT

NGSPICE_DECK = """wrdata of a shunt series resonator between 50-ohm ports
{states}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 721 100g 190g
{writes}
.endc
.end
"""

NGSPICE_STATE = """vsrc_{name} src_{name} 0 dc 0 ac 2
rsrc_{name} src_{name} in_{name} 50
rtrap_{name} in_{name} a_{name} {resistance}
ltrap_{name} a_{name} b_{name} {inductance}
ctrap_{name} b_{name} 0 {capacitance:.9e}
rload_{name} in_{name} 0 50
"""

NGSPICE_WRITE = """let s21 = v(in_{name})
let s11 = v(in_{name}) - 1
let s22 = v(in_{name}) - 1
wrdata notch_sparam_{name}.txt s21 s11 s22
"""

TRAP = {"155": 153.0, "145": 146.0, "135": 136.0}
TRAP_RESISTANCE = 2.5
TRAP_INDUCTANCE = 200e-12


def shunt_trap_s21(frequency, resonance_ghz):
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * resonance_ghz * GHZ) ** 2 * TRAP_INDUCTANCE)
    series = TRAP_RESISTANCE + 1j * (omega * TRAP_INDUCTANCE - 1 / (omega * capacitance))
    return 2 * series / (2 * series + 50), capacitance


def test_post_reads_ngspice_wrdata(tmp_path):
    states, writes = [], []
    for name, resonance in TRAP.items():
        states.append(NGSPICE_STATE.format(name=name, resistance=TRAP_RESISTANCE, inductance=TRAP_INDUCTANCE,
                                           capacitance=shunt_trap_s21(150 * GHZ, resonance)[1]))
        writes.append(NGSPICE_WRITE.format(name=name))
    states.append("voff offsrc 0 dc 0 ac 2\nroff offsrc in_off 50\nrloadoff in_off 0 50\n")
    writes.append(NGSPICE_WRITE.format(name="off"))
    (tmp_path / "wrdata.sp").write_text(NGSPICE_DECK.format(states="".join(states), writes="".join(writes)))
    ran = subprocess.run(["ngspice", "-b", "wrdata.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr

    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)

    for name, resonance in TRAP.items():
        depth = -20 * math.log10(2 * TRAP_RESISTANCE / (2 * TRAP_RESISTANCE + 50))
        assert figures[f"notch_centre_{name}_ghz"] == pytest.approx(resonance, abs=0.02)
        assert figures[f"notch_depth_{name}_db"] == pytest.approx(depth, abs=0.1)
        assert figures[f"loss_{name}_at_145_db"] == pytest.approx(
            loss_db(shunt_trap_s21(145 * GHZ, resonance)[0]), abs=0.01)
    assert figures["loss_off_db"] == pytest.approx(0.0, abs=1e-6)
