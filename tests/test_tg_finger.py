import pytest

from samsha import fingers
from samsha.layout.tg import TgSize

WIDTHS = (4, 8, 12, 16)
LEVELS = (0.54, 0.64)


def flat_then_falling(last_share):
    conduction = {}
    for volts in LEVELS:
        for width in WIDTHS:
            share = last_share if width == WIDTHS[-1] else 1.0
            conduction[("p", width, volts)] = 20.0 * width * share
            conduction[("n", width, volts)] = 30.0 * width
    return conduction


@pytest.fixture(scope="module", params=fingers.CORNERS)
def study(request, tmp_path_factory):
    corner, = fingers.corners([request.param])
    return fingers.simulate(corner, tmp_path_factory.mktemp(f"fingers_{request.param}"))


def test_every_tg_keeps_its_pmos_fingers_within_the_limit():
    drawn = fingers.drawn_fingers()
    assert drawn
    for cell, finger in drawn:
        assert finger <= fingers.FINGER_LIMIT_UM, f"{cell} draws pMOS fingers of {finger:g} um"


def test_the_limit_is_the_widest_full_pmos_finger_of_the_kit(study):
    assert fingers.widest_full(study, "p") == fingers.FINGER_LIMIT_UM


def test_the_widest_pmos_finger_loses_most_of_its_conduction(study):
    for volts in (0.54, 0.64):
        assert study[("p", 32, volts)] < 0.5 * study[("p", 12, volts)], volts


def test_nmos_fingers_conduct_fully_over_the_whole_study(study):
    assert fingers.widest_full(study, "n") == max(fingers.WIDTHS_UM)


def test_leakage_does_not_turn_the_conduction_negative(study):
    assert all(value > 0 for value in study.values())


def test_a_finger_just_under_the_kept_share_ends_the_full_range():
    assert fingers.widest_full(flat_then_falling(0.89), "p", WIDTHS, LEVELS) == 12
    assert fingers.widest_full(flat_then_falling(0.9), "p", WIDTHS, LEVELS) == 16


def test_a_width_that_is_not_whole_um_is_refused():
    corner, = fingers.corners(["tt"])
    with pytest.raises(fingers.FingerError, match="whole um"):
        fingers.deck(corner, widths=(4, 12.5))


def test_an_unknown_corner_is_refused():
    with pytest.raises(fingers.FingerError, match="no corner"):
        fingers.corners(["sf"])


@pytest.mark.xfail(strict=True, reason="listed miss: samsha.layout.tg checks only the 1 um floor and even counts, "
                   "so a size outside the finger limit is drawn and only this file's sizing test stops it")
def test_the_generator_refuses_pmos_fingers_past_the_limit():
    with pytest.raises(ValueError):
        TgSize(wn=32.0, wp=64.0, fingers=2)
