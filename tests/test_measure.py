import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ringfilter.measure import (MeasurementError, Passband, StateLimits, StateResult, level_db, measure_state,
                                passband, summarise)

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "sparam_post.py"
TARGETS = ROOT / "tests" / "cases" / "targets_states.toml"
LIMITS = ROOT / "signoff" / "ring_filter.limits.toml"
GHZ = 1e9
FIGURE = re.compile(r"([a-z_0-9]+) = (-?\d+(?:\.\d+)?)")


# RESPONSES

def uneven_grid(start_ghz=100.0, stop_ghz=200.0, count=1500, seed=7):
    inner = np.random.default_rng(seed).uniform(start_ghz, stop_ghz, count - 2)
    return np.unique(np.concatenate([[start_ghz, stop_ghz], inner])) * GHZ


def butterworth(frequency, geometric_ghz, bandwidth_ghz, loss_db):
    """Second-order Butterworth lowpass prototype turned into a bandpass."""
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * geometric_ghz * GHZ
    p = (s ** 2 + omega ** 2) / (s * 2 * np.pi * bandwidth_ghz * GHZ)
    return 10 ** (-loss_db / 20) / (p ** 2 + math.sqrt(2) * p + 1)


def butterworth_edges(geometric_ghz, bandwidth_ghz):
    middle = math.sqrt(geometric_ghz ** 2 + (bandwidth_ghz / 2) ** 2)
    return middle - bandwidth_ghz / 2, middle + bandwidth_ghz / 2


def skewed_lorentzian(frequency, peak_ghz, lower_width_ghz, upper_width_ghz, loss_db):
    offset = frequency / GHZ - peak_ghz
    width = np.where(offset < 0, lower_width_ghz, upper_width_ghz)
    magnitude = 10 ** (-loss_db / 20) / np.sqrt(1 + (offset / width) ** 2)
    return magnitude * np.exp(-1j * np.arctan(offset / width))


def reflection(frequency, centre_ghz, return_loss_db, slope_per_ghz=0.01):
    """|S11| equals the chosen level at the centre and tilts linearly away from it."""
    offset = frequency / GHZ - centre_ghz
    return 10 ** (-return_loss_db / 20) * (1 + slope_per_ghz * offset) * np.exp(1j * 0.05 * offset)


# MEASUREMENT

def test_butterworth_bandpass():
    frequency = uneven_grid()
    lower, upper = butterworth_edges(140.0, 24.0)
    centre = (lower + upper) / 2
    band = passband(frequency, butterworth(frequency, 140.0, 24.0, 4.0), reflection(frequency, centre, 14.0))

    assert band.lower_hz / GHZ == pytest.approx(lower, rel=1e-3)
    assert band.upper_hz / GHZ == pytest.approx(upper, rel=1e-3)
    assert band.centre_hz / GHZ == pytest.approx(centre, rel=1e-3)
    assert band.bandwidth_hz / GHZ == pytest.approx(24.0, rel=1e-2)
    assert band.peak_db == pytest.approx(-4.0, abs=0.01)
    assert band.insertion_loss_db == pytest.approx(4.0 + 10 * math.log10(1 + ((centre ** 2 - 140.0 ** 2) / (centre * 24.0)) ** 4), abs=0.01)
    assert band.return_loss_db == pytest.approx(14.0, abs=0.01)


def test_centre_is_the_midpoint_of_the_edges_not_the_peak():
    frequency = uneven_grid()
    s21 = skewed_lorentzian(frequency, 150.0, 4.0, 16.0, 2.0)
    band = passband(frequency, s21, reflection(frequency, 156.0, 18.0))

    assert band.peak_hz / GHZ == pytest.approx(150.0, abs=0.3)
    assert band.lower_hz / GHZ == pytest.approx(146.0, rel=1e-3)
    assert band.upper_hz / GHZ == pytest.approx(166.0, rel=1e-3)
    assert band.centre_hz / GHZ == pytest.approx(156.0, rel=1e-3)
    assert band.bandwidth_hz / GHZ == pytest.approx(20.0, rel=1e-2)
    assert band.insertion_loss_db == pytest.approx(2.0 + 10 * math.log10(1 + (6.0 / 16.0) ** 2), abs=0.01)
    assert band.return_loss_db == pytest.approx(18.0, abs=0.01)


def test_edges_nearest_the_peak_are_taken():
    frequency = uneven_grid()
    s21 = np.maximum(abs(skewed_lorentzian(frequency, 150.0, 5.0, 5.0, 1.0)),
                     abs(skewed_lorentzian(frequency, 185.0, 2.0, 2.0, 3.0)))
    band = passband(frequency, s21, reflection(frequency, 150.0, 20.0))

    assert band.lower_hz / GHZ == pytest.approx(145.0, rel=1e-3)
    assert band.upper_hz / GHZ == pytest.approx(155.0, rel=1e-3)


def test_centre_offset_is_signed():
    frequency = uneven_grid()
    s11 = reflection(frequency, 130.0, 15.0)
    below = measure_state(frequency, butterworth(frequency, 130.0, 20.0, 3.0), s11, 135 * GHZ)
    centre = sum(butterworth_edges(130.0, 20.0)) / 2

    assert below.centre_offset_pct == pytest.approx(100 * (centre - 135.0) / 135.0, abs=0.01)
    assert below.centre_offset_pct < 0
    assert below.centre_error_pct == pytest.approx(-below.centre_offset_pct)


def test_level_between_samples():
    frequency = np.array([1.0, 2.0, 4.0]) * GHZ
    response = np.array([1.0, 0.1, 0.01])

    assert level_db(frequency, response, 3 * GHZ) == pytest.approx(-30.0)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        level_db(frequency, response, 5 * GHZ)


@pytest.mark.parametrize("start_ghz, stop_ghz, side", [(145.0, 200.0, "lower"), (100.0, 150.0, "upper")])
def test_missing_edge(start_ghz, stop_ghz, side):
    frequency = uneven_grid(start_ghz, stop_ghz, 400)
    s21 = butterworth(frequency, 140.0, 24.0, 3.0)

    with pytest.raises(MeasurementError, match=f"state 145: .*no {side} 3-dB edge"):
        passband(frequency, s21, 0.1 * np.ones_like(s21), state="145")


@pytest.mark.parametrize("change, cause", [
    (lambda f, a, b: (f[::-1], a, b), "not strictly increasing"),
    (lambda f, a, b: (np.where(np.arange(f.size) == 9, f[8], f), a, b), "not strictly increasing"),
    (lambda f, a, b: (f, a[:-1], b), "S21 has 399 samples against 400"),
    (lambda f, a, b: (f, a, np.where(np.arange(f.size) == 5, np.nan, b)), "S11 holds NaN"),
    (lambda f, a, b: (np.where(np.arange(f.size) == 3, np.nan, f), a, b), "frequency holds NaN"),
    (lambda f, a, b: (f[:0], a[:0], b[:0]), "empty"),
])
def test_bad_sweep(change, cause):
    frequency = uneven_grid(count=400)
    s21 = butterworth(frequency, 150.0, 20.0, 3.0)

    with pytest.raises(MeasurementError, match=f"state 155: .*{cause}"):
        passband(*change(frequency, s21, 0.1 * np.ones_like(s21)), state="155")


def test_measurement_error_is_a_value_error():
    assert issubclass(MeasurementError, ValueError)


# WORST OF THE STATES

def result(centre_ghz, target_ghz, insertion_loss_db, return_loss_db):
    band = Passband(centre_ghz * GHZ, -insertion_loss_db, (centre_ghz - 10) * GHZ, (centre_ghz + 10) * GHZ,
                    insertion_loss_db, return_loss_db)
    return StateResult(band, target_ghz * GHZ)


LIMIT = StateLimits(insertion_loss_max_db=9.0, return_loss_min_db=10.0, centre_error_max_pct=4.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_states(order):
    states = {
        "155": result(155 * 1.02, 155, 8.0, 12.0),
        "145": result(145 * 0.97, 145, 7.0, 9.5),
        "135narrow": result(135 * 1.01, 135, 9.5, 15.0),
        "135wide": result(135 * 0.95, 135, 6.0, 11.0),
    }
    states = dict(list(states.items())[::order])
    summary = summarise(states, dict.fromkeys(states, LIMIT))

    assert summary.bands_working == 1
    assert summary.centre_error_worst_pct == pytest.approx(5.0)
    assert summary.centre_error_worst_state == "135wide"
    assert summary.return_loss_worst_db == pytest.approx(9.5)
    assert summary.return_loss_worst_state == "145"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_centre_error_uses_the_magnitude(order):
    states = dict(list({"155": result(155 * 1.02, 155, 5.0, 20.0),
                        "145": result(145 * 0.97, 145, 5.0, 20.0)}.items())[::order])
    summary = summarise(states, dict.fromkeys(states, LIMIT))

    assert summary.bands_working == 2
    assert summary.centre_error_worst_pct == pytest.approx(3.0)
    assert summary.centre_error_worst_state == "145"


def test_limits_are_inclusive():
    states = {"155": result(156, 150, 9.0, 10.0)}

    assert summarise(states, {"155": LIMIT}).bands_working == 1


def test_state_without_limits():
    with pytest.raises(MeasurementError, match="state 145: no limits"):
        summarise({"145": result(145, 145, 5.0, 20.0)}, {"155": LIMIT})


# POST SCRIPT

STATES = {  # geometric centre, bandwidth, mid-band loss, return loss
    "155": (155.0, 25.0, 3.0, 15.0),
    "145": (140.0, 24.0, 5.0, 12.0),
    "135narrow": (135.0, 22.0, 10.0, 20.0),
    "135wide": (135.0, 26.0, 6.0, 8.0),
}
TARGET_GHZ = {"155": 155.0, "145": 145.0, "135narrow": 135.0, "135wide": 135.0}


def write_sweep(path, frequency, s21, s11):
    lines = [" frequency       s21             s21             s11             s11            "]
    for row in zip(frequency, s21.real, s21.imag, s11.real, s11.imag):
        lines.append(" " + "  ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")


def write_states(folder, states=STATES, frequency=None):
    frequency = uneven_grid() if frequency is None else frequency
    for name, (geometric, bandwidth, loss, return_loss) in states.items():
        centre = sum(butterworth_edges(geometric, bandwidth)) / 2
        write_sweep(folder / f"sparam_{name}.txt", frequency, butterworth(frequency, geometric, bandwidth, loss),
                    reflection(frequency, centre, return_loss))


def run_post(folder, targets=TARGETS, limits=LIMITS, environment=None):
    command = [sys.executable, str(POST), "--targets", str(targets), "--limits", str(limits)]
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
    figures = parse_figures(done.stdout)

    centres = {}
    for name, (geometric, bandwidth, loss, return_loss) in STATES.items():
        centres[name] = sum(butterworth_edges(geometric, bandwidth)) / 2
        offset = 100 * (centres[name] - TARGET_GHZ[name]) / TARGET_GHZ[name]
        assert figures[f"f0_{name}_ghz"] == pytest.approx(centres[name], rel=1e-3)
        assert figures[f"bandwidth_{name}_ghz"] == pytest.approx(bandwidth, rel=1e-2)
        assert figures[f"return_loss_{name}_db"] == pytest.approx(return_loss, abs=0.02)
        assert figures[f"insertion_loss_{name}_db"] == pytest.approx(-20 * math.log10(abs(
            butterworth(np.array([centres[name] * GHZ]), geometric, bandwidth, loss)[0])), abs=0.02)
        assert figures[f"centre_offset_{name}_pct"] == pytest.approx(offset, abs=0.02)
        assert figures[f"centre_error_{name}_pct"] == pytest.approx(abs(offset), abs=0.02)

    assert figures["centre_offset_145_pct"] < 0
    assert figures["bandwidth_difference_ghz"] == pytest.approx(4.0, rel=2e-2)
    assert figures["bands_working"] == 2
    assert figures["centre_error_worst_pct"] == pytest.approx(figures["centre_error_145_pct"])
    assert figures["return_loss_worst_db"] == pytest.approx(8.0, abs=0.02)

    rejections = [name for name in figures if name.startswith("rejection_")]
    assert len(rejections) == 12
    expected = -20 * math.log10(abs(butterworth(np.array([centres["145"] * GHZ]), 155.0, 25.0, 3.0)[0]))
    assert figures["rejection_155_at_145_db"] == pytest.approx(expected, abs=0.02)


def test_post_reads_signoff_dir(tmp_path):
    write_states(tmp_path)
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    done = run_post(None, environment=environment)

    assert done.returncode == 0, done.stderr
    assert "bands_working = 2" in done.stdout.splitlines()


def assert_fails(done, *causes):
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("Error: sparam post: ")
    for cause in causes:
        assert cause in done.stderr


def test_post_missing_file(tmp_path):
    write_states(tmp_path)
    (tmp_path / "sparam_145.txt").unlink()

    assert_fails(run_post(tmp_path), "sparam_145.txt", "cannot read")


def test_post_garbled_line(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "sparam_135wide.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30] + " ** garbled"
    path.write_text("\n".join(lines) + "\n")

    assert_fails(run_post(tmp_path), "sparam_135wide.txt", "line 41 is not five numbers")


def test_post_wrong_header(tmp_path):
    write_states(tmp_path)
    path = tmp_path / "sparam_155.txt"
    path.write_text(path.read_text().replace("s11", "s22", 1))

    assert_fails(run_post(tmp_path), "sparam_155.txt", "header")


def test_post_without_edge(tmp_path):
    write_states(tmp_path, frequency=uneven_grid(128.0, 200.0))
    done = run_post(tmp_path)

    # both 135 GHz states lose their lower edge; the others are still measured
    assert done.returncode == 0, done.stderr
    assert "state 135narrow" in done.stderr and "state 135wide" in done.stderr
    assert "no lower 3-dB edge" in done.stderr
    figures = parse_figures(done.stdout)
    assert figures["f0_155_ghz"] == pytest.approx(sum(butterworth_edges(155.0, 25.0)) / 2, rel=1e-3)
    assert "centre_error_145_pct" in figures
    assert not [name for name in figures if "135" in name and not name.startswith("rejection_135")]
    for absent in ("bandwidth_difference_ghz", "centre_error_worst_pct", "return_loss_worst_db"):
        assert absent not in figures
    assert figures["bands_working"] == 2


def test_post_without_any_passband(tmp_path):
    write_states(tmp_path, frequency=uneven_grid(160.0, 200.0))

    assert_fails(run_post(tmp_path), "no state has a passband")


def test_post_without_run_folder(tmp_path):
    write_states(tmp_path)

    assert_fails(run_post(None, environment={"PATH": "/usr/bin:/bin"}), "SIGNOFF_DIR")


def test_post_missing_target_key(tmp_path):
    write_states(tmp_path)
    targets = tmp_path / "targets.toml"
    targets.write_text(TARGETS.read_text().replace('target_ghz = 145\n', ''))

    assert_fails(run_post(tmp_path, targets=targets), str(targets), "'target_ghz'")


def test_post_garbled_targets(tmp_path):
    write_states(tmp_path)
    targets = tmp_path / "targets.toml"
    targets.write_text(TARGETS.read_text().replace('code = "01"', 'code = 01"'))

    assert_fails(run_post(tmp_path, targets=targets), str(targets), "garbled TOML")


def test_post_bad_state_code(tmp_path):
    write_states(tmp_path)
    targets = tmp_path / "targets.toml"
    targets.write_text(TARGETS.read_text().replace('code = "01"', 'code = "21"'))

    assert_fails(run_post(tmp_path, targets=targets), "state 145", "'code'")


def test_post_missing_limit_row(tmp_path):
    write_states(tmp_path)
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "return_loss_135wide"', 'name = "return_loss_other"'))

    assert_fails(run_post(tmp_path, limits=limits), str(limits), "return_loss_135wide")


# NGSPICE OUTPUT

NGSPICE_DECK = """wrdata of a series resonator between 50-ohm ports
.param lind=1n rser=10
{states}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 2001 100g 200g
{writes}
.endc
.end
"""

NGSPICE_STATE = """vsrc_{name} src_{name} 0 dc 0 ac 2
rsrc_{name} src_{name} in_{name} 50
rser_{name} in_{name} mid_{name} {{rser}}
lser_{name} mid_{name} tank_{name} {{lind}}
cser_{name} tank_{name} out_{name} {capacitance}
rload_{name} out_{name} 0 50
"""

NGSPICE_WRITE = """let s21 = v(out_{name})
let s11 = v(in_{name}) - 1
wrdata sparam_{name}.txt s21 s11
"""

RESONANCE_GHZ = {"155": 154.0, "145": 144.0, "135narrow": 136.0, "135wide": 135.5}


def series_resonator(frequency_ghz, resonance_ghz, inductance=1e-9, resistance=10.0):
    omega = 2 * np.pi * frequency_ghz * GHZ
    capacitance = 1 / ((2 * np.pi * resonance_ghz * GHZ) ** 2 * inductance)
    series = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))
    return 100 / (series + 100), series / (series + 100), capacitance


def test_post_reads_ngspice_wrdata(tmp_path):
    states, writes = [], []
    for name, resonance in RESONANCE_GHZ.items():
        states.append(NGSPICE_STATE.format(name=name, capacitance=f"{series_resonator(150.0, resonance)[2]:.9e}"))
        writes.append(NGSPICE_WRITE.format(name=name))
    (tmp_path / "wrdata.sp").write_text(NGSPICE_DECK.format(states="".join(states), writes="".join(writes)))
    ran = subprocess.run(["ngspice", "-b", "wrdata.sp"], cwd=tmp_path, capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, timeout=120)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    header = (tmp_path / "sparam_155.txt").read_text().splitlines()[0]
    assert header.split() == ["frequency", "s21", "s21", "s11", "s11"]

    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = parse_figures(done.stdout)

    bandwidth = 110 / (2 * np.pi * 1e-9) / GHZ
    for name, resonance in RESONANCE_GHZ.items():
        centre = math.sqrt(resonance ** 2 + (bandwidth / 2) ** 2)
        s21, s11, _ = series_resonator(centre, resonance)
        assert figures[f"f0_{name}_ghz"] == pytest.approx(centre, rel=1e-3)
        assert figures[f"bandwidth_{name}_ghz"] == pytest.approx(bandwidth, rel=1e-2)
        assert figures[f"insertion_loss_{name}_db"] == pytest.approx(-20 * math.log10(abs(s21)), abs=0.02)
        assert figures[f"return_loss_{name}_db"] == pytest.approx(-20 * math.log10(abs(s11)), abs=0.02)
    assert figures["bandwidth_difference_ghz"] == pytest.approx(0.0, abs=0.05)
