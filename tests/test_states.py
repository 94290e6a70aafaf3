from pathlib import Path

import pytest

from ringfilter.states import StateTableError, read_states

TARGETS = Path(__file__).resolve().parent.parent / "design" / "targets.toml"


def test_table_of_the_project():
    states = read_states(TARGETS)
    assert [state.code for state in states] == ["00", "01", "10", "11"]
    assert states[0].name == "155" and states[0].target_hz == pytest.approx(155e9)
    assert [state.index for state in states] == [0, 1, 2, 3]


@pytest.mark.parametrize("old, new, key", [
    ('target_ghz = 145.0', 'target_ghz = -145.0', "'target_ghz'"),
    ('target_ghz = 145.0\n', '', "'target_ghz'"),
    ('code = "11"', 'code = "10"', "'code'"),
    ('name = "145"', 'name = "155"', "'name'"),
])
def test_bad_table(tmp_path, old, new, key):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "targets.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StateTableError, match=key):
        read_states(path)


def test_missing_table(tmp_path):
    with pytest.raises(StateTableError, match="cannot read"):
        read_states(tmp_path / "targets.toml")
