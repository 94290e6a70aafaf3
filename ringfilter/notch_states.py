import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ringfilter.states import CODES, NAME, StateTableError

GROUPS = ("a", "b", "c", "off")


@dataclass(frozen=True)
class NotchState:
    name: str
    code: str                 # ncode1 ncode0
    target_hz: float | None   # None in the state without a notch
    groups: tuple


def _groups(path, name, entry):
    groups = entry.get("groups")
    if not isinstance(groups, list):
        raise StateTableError(f"{path}: state {name}: key 'groups' must be a list such as [\"a\", \"b\"], not {groups!r}")
    for group in groups:
        if not isinstance(group, str) or group not in GROUPS:
            raise StateTableError(f"{path}: state {name}: key 'groups' holds {group!r}, "
                                  f"which is not one of {', '.join(GROUPS)}")
        if groups.count(group) > 1:
            raise StateTableError(f"{path}: state {name}: key 'groups' names group {group} twice")
    return tuple(groups)


def _target(path, name, entry):
    if "target_ghz" not in entry:
        return None
    target = entry["target_ghz"]
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not (math.isfinite(target) and target > 0):
        raise StateTableError(f"{path}: state {name}: key 'target_ghz' must be a positive number, not {target!r}")
    return float(target) * 1e9


def read_notch_states(path):
    """Every [[state]] of the notch targets file, in its order, with all four codes and one state without a notch."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StateTableError(f"{path}: cannot read the notch targets file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise StateTableError(f"{path}: garbled TOML ({error})") from None

    entries = raw.get("state")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise StateTableError(f"{path}: key 'state' must be an array of [[state]] tables")

    states, owners = [], {}
    for index, entry in enumerate(entries):
        name = entry.get("name")
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise StateTableError(f"{path}: state[{index}]: key 'name' must be a word such as '145', not {name!r}")
        if any(name == other.name for other in states):
            raise StateTableError(f"{path}: state {name}: key 'name' is used twice")

        code = entry.get("code")
        if not isinstance(code, str) or code not in CODES:
            raise StateTableError(f"{path}: state {name}: key 'code' must be two bits such as '01', not {code!r}")
        if code in owners:
            raise StateTableError(f"{path}: state {name}: key 'code' repeats {code}, the code of state {owners[code]}")
        owners[code] = name

        target_hz = _target(path, name, entry)
        groups = _groups(path, name, entry)
        if target_hz is None and "off" not in groups:
            raise StateTableError(f"{path}: state {name}: key 'groups' must hold \"off\", "
                                  f"because the state has no key 'target_ghz' and so no notch")
        if target_hz is not None and "off" in groups:
            raise StateTableError(f"{path}: state {name}: key 'groups' holds \"off\", "
                                  f"which only the state without key 'target_ghz' may hold")
        states.append(NotchState(name, code, target_hz, groups))

    if missing := [code for code in CODES if code not in owners]:
        raise StateTableError(f"{path}: key 'state' holds no state with the code {', '.join(missing)}; "
                              f"the two code bits need all four states")
    without = [state.name for state in states if state.target_hz is None]
    if len(without) != 1:
        listed = ", ".join(without) if without else "none"
        raise StateTableError(f"{path}: key 'target_ghz' must be absent in exactly one state, "
                              f"the one without a notch (absent in: {listed})")
    return states
