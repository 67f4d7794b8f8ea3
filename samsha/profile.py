import tomllib
from dataclasses import dataclass
from pathlib import Path

from samsha.kit import KIT_NAME


class ProfileError(ValueError):
    pass


# field: (type, least, greatest), both bounds inclusive
FIELDS = {
    "supply_v": (float, 1.08, 1.32),
    "fs_mhz": (float, 0.1, 50.0),
    "phases": (int, 2, 8),
    "bandwidth_khz": (float, 1.0, 5000.0),
    "min_gain_db": (float, 0.0, 40.0),
    "max_current_ua": (float, 1.0, 10000.0),
}


@dataclass(frozen=True)
class Profile:
    name: str
    kit: str
    supply_v: float
    fs_mhz: float
    phases: int
    bandwidth_khz: float
    min_gain_db: float
    max_current_ua: float


def parse(data, name="profile"):
    known = set(FIELDS) | {"kit"}
    for key in data:
        if key not in known:
            raise ProfileError(f"{name}: unknown field '{key}'")
    if "kit" not in data:
        raise ProfileError(f"{name}: field 'kit' is missing")
    if data["kit"] != KIT_NAME:
        raise ProfileError(f"{name}: field 'kit' names '{data['kit']}', but only {KIT_NAME} is supported")

    values = {}
    for key, (kind, least, greatest) in FIELDS.items():
        if key not in data:
            raise ProfileError(f"{name}: field '{key}' is missing")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise ProfileError(f"{name}: field '{key}' must be a {kind.__name__}, not {value!r}")
        if not least <= value <= greatest:
            raise ProfileError(f"{name}: field '{key}' = {value} is outside {least} to {greatest}")
        values[key] = kind(value)

    # the filter bandwidth must sit well inside the first Nyquist zone
    if values["bandwidth_khz"] * 1e3 >= values["fs_mhz"] * 1e6 / 2:
        raise ProfileError(f"{name}: field 'bandwidth_khz' must be below half of fs_mhz")
    return Profile(name=name, kit=data["kit"], **values)


def load(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ProfileError(f"{path}: no such profile") from None
    except tomllib.TOMLDecodeError as error:
        raise ProfileError(f"{path}: not a readable profile ({error})") from None
    return parse(data, path.stem)
