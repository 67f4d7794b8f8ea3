import tomllib
from pathlib import Path

from samsha import centroid

ROOT = Path(__file__).resolve().parent.parent

# capacitor arrays whose groups are taken from sizing/shaper.toml, and the plate that switches them
SHAPER_ARRAYS = {"cs": "bottom", "ch1": "bottom", "ch4": "bottom", "cih": "top"}


class SizingError(ValueError):
    pass


def load(name="primitives", root=ROOT):
    path = Path(root) / "sizing" / f"{name}.toml"
    with path.open("rb") as handle:
        return tomllib.load(handle)


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SizingError(f"{where} of sizing/shaper.toml must be a whole count of one unit or more, not {value!r}")
    return value


def shaper_groups(role, shaper):
    """Unit counts of the groups of one shaper array, from the parsed sizing/shaper.toml.

    Cs holds the bandwidth code's bits first (scale times 2^k units, scale being the fourth part of Cs
    over the nominal code) and then its three switched parts.
    """
    try:
        units = shaper["units"]
        if role == "cs":
            code = shaper["code"]
            parts = units["cs_parts"]
            if not isinstance(parts, list) or len(parts) != 4:
                raise SizingError(f"[units] cs_parts of sizing/shaper.toml must list four parts, not {parts!r}")
            parts = [_whole(part, f"[units] cs_parts[{index}]") for index, part in enumerate(parts)]
            if code["target"] != "part4" or code["fixed"] != 0:
                raise SizingError(f"the code of sizing/shaper.toml (target {code['target']!r}, fixed {code['fixed']!r}) "
                                  "is not the whole fourth part of Cs, which caparray_cs draws")
            bits = _whole(code["bits"], "[code] bits")
            nominal = _whole(code["nominal"], "[code] nominal")
            scale, remainder = divmod(parts[3], nominal)
            if remainder or scale < 1:
                raise SizingError(f"[units] cs_parts[3] of sizing/shaper.toml ({parts[3]}) is not a whole multiple "
                                  f"of the nominal code ({nominal}), so the code bits have no whole unit count")
            return [scale * 2**bit for bit in range(bits)] + parts[:3]
        if role in ("ch1", "ch4"):
            return [_whole(units[role], f"[units] {role}")]
        if role == "cih":
            return [_whole(units["cih"], "[units] cih")] * 3
    except KeyError as error:
        raise SizingError(f"sizing/shaper.toml gives no {error.args[0]}, which the {role} array needs") from None
    raise SizingError(f"no shaper array named {role!r}; the known ones are {', '.join(SHAPER_ARRAYS)}")


def _array(params, root):
    """Array parameters with its groups and switched plate resolved. A shaper array also gets bits 0 and
    fixed equal to its groups, the form that samsha.build passes to the generator."""
    role = params.get("shaper")
    if role is None:
        return params | {"groups": centroid.counts(params["bits"], params["fixed"]), "switched": "bottom"}
    groups = shaper_groups(role, load("shaper", root))
    return params | {"groups": groups, "switched": SHAPER_ARRAYS[role], "bits": 0, "fixed": list(groups)}


def cells(name="primitives", root=ROOT):
    """(kind, cell name, parameters) for every drawn cell of a sizing file.

    A capacitor array's parameters hold its resolved groups, so every consumer sees the same counts.
    """
    found = []
    for kind, group in load(name, root).items():
        for cell, params in group.items():
            found.append((kind, cell, _array(params, root) if kind == "caparray" else params))
    return found
