import json

import numpy as np
import pytest

from ringfilter import datasheet

STATES = ("155", "145", "135narrow", "135wide")


def write_report(folder, **fields):
    report = {"name": "ring_filter", "verdict": "OPEN", "not_run": []}
    report.update(fields)
    (folder / "report.json").write_text(json.dumps(report))


def test_run_is_named(tmp_path):
    write_report(tmp_path)
    name = datasheet.describe_run(tmp_path)
    assert name.startswith("signoff run signoff/ring_filter.toml, ")
    assert name.endswith("SIGNOFF OPEN")


@pytest.mark.parametrize("fields, cause", [
    ({"verdict": "PARTIAL"}, "not that of a whole run"),
    ({"not_run": ["faults"]}, "left out"),
])
def test_partial_run_is_refused(tmp_path, fields, cause):
    write_report(tmp_path, **fields)
    with pytest.raises(datasheet.DatasheetError, match=cause):
        datasheet.describe_run(tmp_path)


def test_missing_report(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.describe_run(tmp_path)


def test_intercept_known_answer():
    # 0 dBm tones, -6 dBm out, IM3 at -66 dBm: IIP3 = 0 + 60 / 2
    assert datasheet.input_intercept_dbm(0.0, -6.0, -66.0) == pytest.approx(30.0)
    assert datasheet.input_intercept_dbm(5.0, -1.0, -51.0) == pytest.approx(30.0)


def write_two_tone(path, rows):
    lines = ["state,tone1_ghz,tone2_ghz,level_dbm,fundamental_dbm,im3_lower_dbm,im3_upper_dbm"]
    lines += rows
    path.write_text("\n".join(lines) + "\n")


def test_two_tone_takes_the_larger_product(tmp_path):
    rows = []
    for state in STATES:
        rows.append(f"{state},1,2,0,-6,-70,-66")
        rows.append(f"{state},1,2,5,-1,-51,-55")
    write_two_tone(tmp_path / "two_tone.csv", rows)
    table = datasheet.read_two_tone(tmp_path / "two_tone.csv", STATES)
    assert sorted(table["145"]) == [(0.0, -6.0, -66.0), (5.0, -1.0, -51.0)]


@pytest.mark.parametrize("change, cause", [
    (lambda rows: rows[:-1], "fewer than two"),
    (lambda rows: rows[:3] + ["145,1,2,zero,-6,-70,-66"] + rows[4:], "lacks a number"),
])
def test_two_tone_bad_table(tmp_path, change, cause):
    rows = []
    for state in STATES:
        rows += [f"{state},1,2,0,-6,-70,-66", f"{state},1,2,5,-1,-51,-55"]
    write_two_tone(tmp_path / "two_tone.csv", change(rows))
    with pytest.raises(datasheet.DatasheetError, match=cause):
        datasheet.read_two_tone(tmp_path / "two_tone.csv", STATES)


def test_rejection_reads_each_state_at_the_others_centre():
    frequency = np.linspace(100e9, 200e9, 1001)
    sweeps = {}
    for number, state in enumerate(STATES):
        # flat responses of unequal level, so a swapped row or column shows
        s21 = np.full(frequency.shape, 10 ** (-(3 + number) / 20), dtype=complex)

        class Band:
            centre_hz = (120 + 10 * number) * 1e9

        class Result:
            passband = Band

        sweeps[state] = (frequency, s21, s21, Result)
    rows = dict(datasheet.rejection_rows(sweeps))
    assert rows["155"] == ["", pytest.approx(3.0), pytest.approx(3.0), pytest.approx(3.0)]
    assert rows["135wide"][0] == pytest.approx(6.0)
    assert rows["135wide"][3] == ""


def test_garbled_sweep(tmp_path):
    path = tmp_path / "sparam_155.txt"
    path.write_text("frequency s21 s21 s11 s11\n1 2 3 4 x\n")
    with pytest.raises(datasheet.DatasheetError, match="not five numbers"):
        datasheet.read_sweep(path)
