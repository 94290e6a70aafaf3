from pathlib import Path

import pytest

from ringfilter.notch_states import NotchState, read_notch_states
from ringfilter.states import StateTableError

TARGETS = Path(__file__).resolve().parent.parent / "design" / "notch_targets.toml"


def test_table_of_the_project():
    states = read_notch_states(TARGETS)

    assert [state.name for state in states] == ["155", "145", "135", "off"]
    assert [state.code for state in states] == ["00", "01", "10", "11"]
    assert [state.target_hz for state in states[:3]] == pytest.approx([155e9, 145e9, 135e9])
    assert states[3].target_hz is None
    assert states[2].groups == ("a", "b")
    assert states[3].groups == ("a", "b", "off")


def test_state_is_frozen():
    state = read_notch_states(TARGETS)[0]

    assert isinstance(state, NotchState)
    with pytest.raises(AttributeError):
        state.code = "11"


@pytest.mark.parametrize("old, new, key, where", [
    ('name = "145"', 'name = "155"', "'name'", "state 155"),
    ('name = "145"', 'name = "one four five"', "'name'", "state[1]"),
    ('name = "145"\n', '', "'name'", "state[1]"),
    ('code = "01"', 'code = "00"', "'code'", "state 145"),
    ('code = "01"', 'code = "2"', "'code'", "state 145"),
    ('code = "01"', 'code = 1', "'code'", "state 145"),
    ('target_ghz = 145.0', 'target_ghz = -145.0', "'target_ghz'", "state 145"),
    ('target_ghz = 145.0', 'target_ghz = 0', "'target_ghz'", "state 145"),
    ('target_ghz = 145.0', 'target_ghz = "145"', "'target_ghz'", "state 145"),
    ('target_ghz = 145.0', 'target_ghz = true', "'target_ghz'", "state 145"),
    ('target_ghz = 145.0', 'target_ghz = nan', "'target_ghz'", "state 145"),
    ('target_ghz = 145.0\n', '', "'target_ghz'", "state 145"),
    ('target_ghz = 145.0\ngroups = ["a"]', 'groups = ["a", "off"]', "'target_ghz'", "absent in: 145, off"),
    ('groups = ["a", "b", "off"]', 'groups = ["a", "b"]', "'groups'", "state off"),
    ('groups = ["a", "b", "off"]', 'target_ghz = 125.0\ngroups = ["a", "b"]', "'target_ghz'", "absent in: none"),
    ('groups = ["a"]', 'groups = ["a", "off"]', "'groups'", "state 145"),
    ('groups = ["a"]', 'groups = ["a", "w"]', "'groups'", "state 145"),
    ('groups = ["a"]', 'groups = ["a", "a"]', "'groups'", "state 145"),
    ('groups = ["a"]', 'groups = "a"', "'groups'", "state 145"),
    ('groups = ["a"]\n', '', "'groups'", "state 145"),
])
def test_bad_table(tmp_path, old, new, key, where):
    text = TARGETS.read_text()
    assert old in text
    path = tmp_path / "notch_targets.toml"
    path.write_text(text.replace(old, new, 1))

    with pytest.raises(StateTableError, match=key) as raised:
        read_notch_states(path)
    assert str(raised.value).startswith(str(path))
    assert where in str(raised.value)


def test_missing_code(tmp_path):
    text = TARGETS.read_text()
    path = tmp_path / "notch_targets.toml"
    path.write_text(text[:text.index("# no notch")])

    with pytest.raises(StateTableError, match="'state' holds no state with the code 11"):
        read_notch_states(path)


def test_no_state_table(tmp_path):
    path = tmp_path / "notch_targets.toml"
    path.write_text('name = "155"\n')

    with pytest.raises(StateTableError, match="'state'"):
        read_notch_states(path)


def test_missing_file(tmp_path):
    with pytest.raises(StateTableError, match="cannot read"):
        read_notch_states(tmp_path / "notch_targets.toml")


def test_garbled_toml(tmp_path):
    path = tmp_path / "notch_targets.toml"
    path.write_text(TARGETS.read_text().replace('code = "01"', 'code = 01"'))

    with pytest.raises(StateTableError, match="garbled TOML"):
        read_notch_states(path)
