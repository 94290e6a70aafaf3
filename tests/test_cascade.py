import pytest

from helpers import CASCADE_CENTRES_GHZ, ROOT, write_cascade_sweeps
from ringfilter import cascade

TARGETS = str(ROOT / "design" / "targets.toml")
NOTCH_TARGETS = str(ROOT / "design" / "notch_targets.toml")


def make_run(folder):
    sweeps = write_cascade_sweeps(folder / "spec" / "notch_cascade" / "tt")
    (sweeps / "run.sp").write_text("* run at tt, 1.2 V, 27 C\n")
    for cell in ("arm_bank_z1", "arm_bank_z2"):
        (folder / "cells" / cell).mkdir(parents=True)
    return folder


def measured(run):
    ring_states, notch_states = cascade.read_tables(TARGETS, NOTCH_TARGETS)
    return cascade.measure(cascade.corner_folder(run, "tt"), ring_states, notch_states), ring_states, notch_states


def test_table_rows_are_band_states_and_columns_notch_states(tmp_path):
    result, ring_states, notch_states = measured(make_run(tmp_path))
    lines = cascade.cascade_table(result, ring_states, notch_states).splitlines()
    assert lines[0] == "| band state (centre) | notch 155 | notch 145 | notch 135 | notch off |"
    assert len(lines) == 2 + len(CASCADE_CENTRES_GHZ)
    cells = {line.split(" | ")[0].lstrip("| "): line.strip("| ").split(" | ")[1:] for line in lines[2:]}
    assert list(cells) == ["155 (160.0 GHz)", "145 (150.0 GHz)", "135narrow (140.0 GHz)", "135wide (130.0 GHz)"]

    # 145 band at 150 GHz: 5 + 11.25 dB at the centre beside the 155 and 145 notches, 5 dB with the
    # notch at 135 or off; rejection 5 + 3 (offset / 10 GHz)^2 + 30 dB at each target
    assert cells["145 (150.0 GHz)"] == [f"{16.25:.1f} / {35.75:.1f}", f"{16.25:.1f} / {35.75:.1f}",
                                        f"{5.0:.1f} / {41.75:.1f}", f"{5.0:.1f}"]


def test_lost_band_reads_not_measured(tmp_path):
    run = make_run(tmp_path)
    flat = run / "spec" / "notch_cascade" / "tt" / "notch_cascade_155_off.txt"
    lines = flat.read_text().splitlines()
    flat.write_text("\n".join([lines[0]] + [line.split()[0] + " 0.5 0 0.1 0" for line in lines[1:]]) + "\n")
    result, ring_states, notch_states = measured(run)
    row = cascade.cascade_table(result, ring_states, notch_states).splitlines()[2]
    assert row.startswith("| 155 (no 3-dB band) | not measured / ")
    assert row.endswith("| not measured |")


def test_run_is_named(tmp_path):
    name = cascade.describe_run(make_run(tmp_path), "design/notch_cascade.toml", "tt")
    assert name.startswith("signoff sim design/notch_cascade.toml notch_cascade --corner tt, ")
    assert name.endswith("arm_bank_z1, arm_bank_z2 extracted, notch path schematic")


def test_writes_table_and_plot(tmp_path, capsys):
    pytest.importorskip("matplotlib")
    run = make_run(tmp_path / "run")
    table, plot = tmp_path / "out" / "table.md", tmp_path / "plots" / "notch_cascade.png"
    status = cascade.main([str(run), "--table", str(table), "--plot", str(plot),
                           "--targets", TARGETS, "--notch-targets", NOTCH_TARGETS])
    assert status == 0
    text = table.read_text()
    assert text.startswith("Loss at the band centre / rejection at the notch target, dB. Run: signoff sim ")
    assert "| 135wide (130.0 GHz) |" in text
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert f"wrote {table}" in capsys.readouterr().out


def test_run_without_sweeps(tmp_path, capsys):
    status = cascade.main([str(tmp_path), "--table", str(tmp_path / "table.md"), "--plot", str(tmp_path / "a.png"),
                           "--targets", TARGETS, "--notch-targets", NOTCH_TARGETS])
    assert status == 1
    assert "holds no notch_cascade sweeps at tt" in capsys.readouterr().err
    assert not (tmp_path / "table.md").exists()
