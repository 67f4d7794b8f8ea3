from pathlib import Path

import pytest

from samsha import profile

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "profiles"


def test_shaper_profile_loads():
    shaper = profile.load(ROOT / "profiles" / "shaper.toml")
    assert shaper.kit == "ihp-sg13g2"
    assert (shaper.supply_v, shaper.fs_mhz, shaper.phases) == (1.2, 10.0, 5)
    assert (shaper.bandwidth_khz, shaper.min_gain_db, shaper.max_current_ua) == (500.0, 9.0, 500.0)


@pytest.mark.parametrize(
    "case, field",
    [
        ("nokit", "kit"),
        ("missing_fs", "fs_mhz"),
        ("supply_high", "supply_v"),
        ("supply_low", "supply_v"),
    ],
)
def test_bad_profile_names_the_field(case, field):
    with pytest.raises(profile.ProfileError, match=f"'{field}'"):
        profile.load(CASES / f"{case}.toml")


def test_garbled_and_missing_files_fail():
    with pytest.raises(profile.ProfileError, match="not a readable profile"):
        profile.load(CASES / "garbled.toml")
    with pytest.raises(profile.ProfileError, match="no such profile"):
        profile.load(CASES / "absent.toml")


def base():
    return {
        "kit": "ihp-sg13g2",
        "supply_v": 1.2,
        "fs_mhz": 10.0,
        "phases": 5,
        "bandwidth_khz": 500.0,
        "min_gain_db": 9.0,
        "max_current_ua": 500.0,
    }


@pytest.mark.parametrize("field", sorted(profile.FIELDS))
def test_each_limit_is_inclusive_and_one_step_past_fails(field):
    kind, least, greatest = profile.FIELDS[field]
    step = 1 if kind is int else 1e-6 * max(1.0, abs(greatest))
    for edge in (least, greatest):
        data = base() | {field: edge}
        if field == "bandwidth_khz" and edge == greatest:
            data["fs_mhz"] = 50.0
        if field == "fs_mhz":
            data["bandwidth_khz"] = 1.0
        profile.parse(data)
    for past in (least - step, greatest + step):
        with pytest.raises(profile.ProfileError, match=f"'{field}'"):
            profile.parse(base() | {field: kind(past)})


def test_wrong_types_and_unknown_fields_fail():
    with pytest.raises(profile.ProfileError, match="'phases'"):
        profile.parse(base() | {"phases": 5.0})
    with pytest.raises(profile.ProfileError, match="'supply_v'"):
        profile.parse(base() | {"supply_v": "1.2"})
    with pytest.raises(profile.ProfileError, match="'extra'"):
        profile.parse(base() | {"extra": 1})


def test_bandwidth_must_sit_below_half_fs():
    with pytest.raises(profile.ProfileError, match="'bandwidth_khz'"):
        profile.parse(base() | {"fs_mhz": 1.0, "bandwidth_khz": 500.0})
    profile.parse(base() | {"fs_mhz": 1.0, "bandwidth_khz": 499.0})
