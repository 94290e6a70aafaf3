import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

CODES = ("00", "01", "10", "11")
NAME = re.compile(r"[\w.+-]+")


class StateTableError(ValueError):
    pass


@dataclass(frozen=True)
class BandState:
    name: str
    code: str           # code1 code0
    target_hz: float

    @property
    def index(self):
        """The band code read as a binary number, which is also the model's state parameter."""
        return int(self.code, 2)


def state_entries(path, what="the targets file"):
    """Each [[state]] table of a state file with its name and code, checked: a readable file, names that
    are words and new, codes that are two bits and new, and every code used once the last is given."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StateTableError(f"{path}: cannot read {what} ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise StateTableError(f"{path}: garbled TOML ({error})") from None

    entries = raw.get("state")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        raise StateTableError(f"{path}: key 'state' must be an array of [[state]] tables")
    names, owners = set(), {}
    for index, entry in enumerate(entries):
        name = entry.get("name")
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise StateTableError(f"{path}: state[{index}]: key 'name' must be a word such as '145', not {name!r}")
        if name in names:
            raise StateTableError(f"{path}: state {name}: key 'name' is used twice")
        code = entry.get("code")
        if not isinstance(code, str) or code not in CODES:
            raise StateTableError(f"{path}: state {name}: key 'code' must be two bits such as '01', not {code!r}")
        if code in owners:
            raise StateTableError(f"{path}: state {name}: key 'code' repeats {code}, the code of state {owners[code]}")
        yield entry, name, code
        names.add(name)
        owners[code] = name
    if missing := [code for code in CODES if code not in owners]:
        raise StateTableError(f"{path}: key 'state' holds no state with the code {', '.join(missing)}; "
                              f"the two code bits need all four states")


def target_hz(path, name, entry):
    """The state's target_ghz in Hz; a value that is not a positive number, or none at all, is an error."""
    target = entry.get("target_ghz")
    if isinstance(target, bool) or not isinstance(target, (int, float)) or not (math.isfinite(target) and target > 0):
        raise StateTableError(f"{path}: state {name}: key 'target_ghz' must be a positive number, not {target!r}")
    return float(target) * 1e9


def read_states(path):
    """Every [[state]] of the targets file, in its order, each with a new code and all four codes used."""
    return [BandState(name, code, target_hz(path, name, entry)) for entry, name, code in state_entries(path)]
