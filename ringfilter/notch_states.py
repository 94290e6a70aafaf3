from dataclasses import dataclass

from ringfilter.states import StateTableError, state_entries, target_hz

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


def read_notch_states(path):
    """Every [[state]] of the notch targets file, in its order, with all four codes and one state without a notch."""
    states = []
    for entry, name, code in state_entries(path, "the notch targets file"):
        target = target_hz(path, name, entry) if "target_ghz" in entry else None
        groups = _groups(path, name, entry)
        if target is None and "off" not in groups:
            raise StateTableError(f"{path}: state {name}: key 'groups' must hold \"off\", "
                                  f"because the state has no key 'target_ghz' and so no notch")
        if target is not None and "off" in groups:
            raise StateTableError(f"{path}: state {name}: key 'groups' holds \"off\", "
                                  f"which only the state without key 'target_ghz' may hold")
        states.append(NotchState(name, code, target, groups))

    without = [state.name for state in states if state.target_hz is None]
    if len(without) != 1:
        listed = ", ".join(without) if without else "none"
        raise StateTableError(f"{path}: key 'target_ghz' must be absent in exactly one state, "
                              f"the one without a notch (absent in: {listed})")
    return states
