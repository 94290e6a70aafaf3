import pytest

from helpers import (CASCADE_CENTRES_GHZ, CASCADE_DIP_DB, CASCADE_DIP_HALF_GHZ, CASCADE_LOSS_DB,
                     CASCADE_TARGETS_GHZ, ROOT, bench_script, write_cascade_sweeps)

TARGETS = str(ROOT / "design" / "targets.toml")
NOTCH_TARGETS = str(ROOT / "design" / "notch_targets.toml")


@pytest.fixture(scope="module")
def post():
    return bench_script("notch_cascade_post")


def run(post, folder, capsys):
    status = post.main(["--dir", str(folder), "--targets", TARGETS, "--notch-targets", NOTCH_TARGETS])
    captured = capsys.readouterr()
    values = {}
    for line in captured.out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return status, values, captured.err


def dip_db(at_ghz, target_ghz):
    return CASCADE_DIP_DB * max(0.0, 1.0 - abs(at_ghz - target_ghz) / CASCADE_DIP_HALF_GHZ)


def test_known_band_and_notch(post, tmp_path, capsys):
    status, values, _ = run(post, write_cascade_sweeps(tmp_path), capsys)
    assert status == 0
    assert len(values) == 4 + 16 + 12
    for ring, centre in CASCADE_CENTRES_GHZ.items():
        assert values[f"cascade_centre_{ring}_ghz"] == pytest.approx(centre, abs=1e-6)
        for notch, target in CASCADE_TARGETS_GHZ.items():
            loss = CASCADE_LOSS_DB + (dip_db(centre, target) if target else 0.0)
            assert values[f"cascade_loss_{ring}_{notch}_db"] == pytest.approx(loss, abs=1e-6)
            if target is None:
                assert f"cascade_rejection_{ring}_{notch}_db" not in values
                continue
            rejection = CASCADE_LOSS_DB + 3.0 * ((target - centre) / 10.0) ** 2 + CASCADE_DIP_DB
            assert values[f"cascade_rejection_{ring}_{notch}_db"] == pytest.approx(rejection, abs=1e-6)


def test_loss_at_the_centre_follows_a_near_notch(post, tmp_path, capsys):
    _, values, _ = run(post, write_cascade_sweeps(tmp_path), capsys)
    # The synthetic 145 band is centred at 150 GHz, 5 GHz from the 145 and 155 notches
    # and past the 135 notch's half-width.
    assert values["cascade_loss_145_145_db"] == pytest.approx(CASCADE_LOSS_DB + 0.375 * CASCADE_DIP_DB, abs=1e-6)
    assert values["cascade_loss_145_155_db"] == pytest.approx(CASCADE_LOSS_DB + 0.375 * CASCADE_DIP_DB, abs=1e-6)
    assert values["cascade_loss_145_135_db"] == pytest.approx(CASCADE_LOSS_DB, abs=1e-6)
    assert values["cascade_loss_145_off_db"] == pytest.approx(CASCADE_LOSS_DB, abs=1e-6)


def test_band_lost_with_the_notch_off(post, tmp_path, capsys):
    folder = write_cascade_sweeps(tmp_path)
    flat = folder / "notch_cascade_135wide_off.txt"
    lines = flat.read_text().splitlines()
    flat.write_text("\n".join([lines[0]] + [" ".join(line.split()[:1] + ["0.5", "0", "0.1", "0"]) for line in lines[1:]]))
    status, values, error = run(post, folder, capsys)
    assert status == 0
    assert "band state 135wide has no 3-dB band" in error
    assert "cascade_centre_135wide_ghz" not in values
    assert not [name for name in values if name.startswith("cascade_loss_135wide_")]
    assert "cascade_rejection_135wide_145_db" in values


def test_missing_sweep(post, tmp_path, capsys):
    folder = write_cascade_sweeps(tmp_path)
    (folder / "notch_cascade_145_135.txt").unlink()
    status, values, error = run(post, folder, capsys)
    assert status == 1
    assert not values
    assert "notch_cascade_145_135.txt" in error and "cannot read" in error


def test_garbled_sweep(post, tmp_path, capsys):
    folder = write_cascade_sweeps(tmp_path)
    path = folder / "notch_cascade_155_off.txt"
    lines = path.read_text().splitlines()
    lines[7] = "1.0150000000e+11 4.1e-02 zero 0.1 0"
    path.write_text("\n".join(lines) + "\n")
    status, _, error = run(post, folder, capsys)
    assert status == 1
    assert "notch_cascade_155_off.txt: line 8 is not five numbers" in error


def test_wrong_header(post, tmp_path, capsys):
    folder = write_cascade_sweeps(tmp_path)
    path = folder / "notch_cascade_135narrow_145.txt"
    path.write_text(path.read_text().replace("frequency s21 s21 s11 s11", "frequency s21 s21", 1))
    status, _, error = run(post, folder, capsys)
    assert status == 1
    assert "must be the header" in error


def test_no_run_folder(post, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["--targets", TARGETS, "--notch-targets", NOTCH_TARGETS]) == 1
    assert "no run folder" in capsys.readouterr().err
