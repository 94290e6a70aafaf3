import shutil
from pathlib import Path

import numpy as np
import pytest

from helpers import bench_script, write_raw
from ringfilter.netlist import NetlistError, read_netlist, read_raw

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
