import math

import numpy as np
import pytest

from helpers import bench_script, write_raw

STATES = ("155", "145", "135narrow", "135wide")
FREQUENCIES = {"155": 155e9, "145": 145e9, "135narrow": 135e9, "135wide": 135e9}
LEVELS = (-20.0, -3.0, 9.0, 15.0, 18.0, 19.5, 20.25)

# One off unit hangs from rf_in: its gates sit at ground and its stack is biased to vdd.
MACRO = """\
compression test deck
.subckt tuning_unit_core tap gate bias vss
xct tap top cap_cmim w=5u l=5u
xm1 top gate1 middle vss sg13_lv_nmos w=1u l=0.13u
xm2 middle gate2 bottom vss sg13_lv_nmos w=1u l=0.13u
xrg1 gate1 gate vss rppd w=0.5u l=20u b=0
xrg2 gate2 gate vss rppd w=0.5u l=20u b=0
xrt bias top vss rppd w=0.5u l=20u b=0
.ends tuning_unit_core
.subckt arm_bank_z1 tap gate bias vss
xb1 tap gate bias vss tuning_unit_core
.ends arm_bank_z1
.subckt ring_filter rf_in rf_out vdd vss
xbank rf_in vss vdd vss arm_bank_z1
l1 rf_in rf_out 1p
.ends ring_filter
xdut rf_in rf_out vdd 0 ring_filter
.end
"""
UNIT = "xdut.xbank.xb1"
NAMES = ["time", "v(rf_in)", "v(rf_out)", "v(vdd)"] + [f"v({UNIT}.{node})" for node in
                                                       ("top", "middle", "bottom", "gate1", "gate2")]


def compression_post():
    return bench_script("compression_post")


def level_table(frequency, dbm, gain, whole):
    """The unit's top node swinging about vdd by gain times the open-circuit amplitude of the level."""
    start = 0.0 if whole else 30 / frequency
    time = np.linspace(start, 40 / frequency, 641 if whole else 161)
    swing = gain * math.sqrt(0.4 * 10 ** (dbm / 10)) * np.sin(2 * np.pi * frequency * time)
    drive = 0.1 * np.sin(2 * np.pi * frequency * time)
    ones = np.ones_like(time)
    return np.column_stack([time, drive, -drive, 1.2 * ones, 1.2 + swing, 1.2 * ones, 1.2 * ones, 0 * ones, 0 * ones])


def gain_for(onset_dbm):
    return (1.2 + 0.3) / math.sqrt(0.4 * 10 ** (onset_dbm / 10))


def write_run(folder, onsets):
    (folder / "run.sp").write_text(MACRO)
    schematic = folder / "schematic.sp"
    schematic.write_text("* schematic\n" + MACRO.split("\n", 1)[1].replace("xdut rf_in rf_out vdd 0 ring_filter\n", ""))
    for state in STATES:
        frequency, gain = FREQUENCIES[state], gain_for(onsets[state])
        for dbm in LEVELS:
            name = f"stress_{state}.raw" if dbm == -3 else f"level_{state}_{dbm:g}.raw"
            write_raw(folder / name, NAMES, level_table(frequency, dbm, gain, dbm == -3))
    return ["--dir", str(folder), "--schematic", str(schematic)]


def figures_of(output):
    return dict(line.split(" = ") for line in output.splitlines() if not line.startswith("#"))


@pytest.mark.parametrize("onsets, worst", [
    ({"155": 16.0, "145": 12.5, "135narrow": 17.0, "135wide": 18.5}, "12.50"),
    ({"155": 12.5, "145": 16.0, "135narrow": 18.5, "135wide": 10.0}, "10.00")])
def test_forward_onset_known_answer(tmp_path, capsys, onsets, worst):
    assert compression_post().main(write_run(tmp_path, onsets)) == 0
    output = capsys.readouterr().out
    figures = figures_of(output)
    for state in STATES:
        assert float(figures[f"forward_onset_{state}_dbm"]) == pytest.approx(onsets[state], abs=0.01)
    assert figures["forward_onset_dbm"] == worst
    assert f"on {UNIT}.top, an off unit" in output
    assert not list(tmp_path.glob("*.raw"))


def test_stress_at_minus_3_dbm(tmp_path, capsys):
    assert compression_post().main(write_run(tmp_path, dict.fromkeys(STATES, 16.0))) == 0
    figures = figures_of(capsys.readouterr().out)
    swing = gain_for(16.0) * math.sqrt(0.4 * 10 ** -0.3)
    assert float(figures["rf_device_voltage_mos_v"]) == pytest.approx(1.2 + swing, abs=2e-5)
    assert float(figures["rf_device_voltage_mim_v"]) == pytest.approx(1.2 + swing - 0.1, abs=2e-5)
    assert float(figures["rf_device_voltage_resistor_v"]) == pytest.approx(1.2 + swing, abs=2e-5)


def test_onset_bounds():
    post = compression_post()
    below = {level: (1.0 - level / 100, "node", False) for level in LEVELS}
    dbm, text = post.forward_onset(below)
    assert dbm == 20.25 and "lower bound" in text
    above = {level: (-0.6 - level / 100, "node", True) for level in LEVELS}
    dbm, text = post.forward_onset(above)
    assert dbm == -20.0 and "upper bound" in text and "an on unit" in text


def test_onset_takes_the_first_forward_level():
    post = compression_post()
    levels = {-20.0: (1.1, "a", False), -3.0: (0.9, "a", False), 9.0: (-0.4, "b", False),
              15.0: (-0.2, "a", False), 18.0: (-1.0, "b", False)}
    dbm, text = post.forward_onset(levels)
    assert -3.0 < dbm < 9.0 and "between -3 and 9 dBm" in text


def test_missing_level_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, dict.fromkeys(STATES, 16.0))
    (tmp_path / "level_145_15.raw").unlink()
    assert compression_post().main(arguments) == 1
    assert "state 145 has 6 levels" in capsys.readouterr().err


def test_garbled_level_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, dict.fromkeys(STATES, 16.0))
    path = tmp_path / "level_135wide_18.raw"
    path.write_bytes(path.read_bytes()[:-8])
    assert compression_post().main(arguments) == 1
    assert "truncated" in capsys.readouterr().err
    assert path.exists()


def test_stress_needs_every_state(tmp_path, capsys):
    arguments = write_run(tmp_path, dict.fromkeys(STATES, 16.0))
    (tmp_path / "stress_135wide.raw").unlink()
    assert compression_post().main(arguments) == 1
    assert "stress_135wide.raw" in capsys.readouterr().err


def test_stress_needs_each_named_class(tmp_path, capsys):
    arguments = write_run(tmp_path, dict.fromkeys(STATES, 16.0))
    (tmp_path / "run.sp").write_text(MACRO.replace("xct tap top cap_cmim w=5u l=5u\n", ""))
    assert compression_post().main(arguments) == 1
    assert "no mim device" in capsys.readouterr().err


def test_units_must_match_the_schematic(tmp_path, capsys):
    arguments = write_run(tmp_path, dict.fromkeys(STATES, 16.0))
    schematic = tmp_path / "schematic.sp"
    schematic.write_text(schematic.read_text().replace("xb1 tap gate bias vss tuning_unit_core\n",
                                                       "xb1 tap gate bias vss tuning_unit_core\n"
                                                       "xb2 tap gate bias vss tuning_unit_core\n"))
    assert compression_post().main(arguments) == 1
    assert "has 2 units" in capsys.readouterr().err
