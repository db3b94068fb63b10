"""Tests of the held-value pedestal step."""

import pytest

from sarp import MeasurementError
from sarp.pedestal import held_step


def test_settled_bottom_gives_the_top_step():
    # the bottom plate is back at its input when the step is read
    step = held_step((1.2, 1.2012, 1.2012 - 0.95 * 0.9), (0.9, 0.9, 0.0))
    assert step == pytest.approx(1.2e-3, abs=1e-12)


def test_bottom_still_moving_is_taken_out():
    # coupling 0.95: top moves 0.95 V for 1 V of bottom into hold
    coupling = 0.95
    top_before, bottom_before = 1.2, 0.9
    bottom_after = bottom_before + 4e-4
    injected = -5e-5
    top_after = top_before + injected + coupling * 4e-4
    top_held = top_after - coupling * bottom_after
    step = held_step((top_before, top_after, top_held), (bottom_before, bottom_after, 0.0))
    assert step == pytest.approx(injected, abs=1e-9)


def test_sign_follows_the_top_plate():
    assert held_step((1.2, 1.1995, 0.3), (0.9, 0.9, 0.0)) == pytest.approx(-5e-4, abs=1e-12)


def test_bottom_that_barely_moves_fails():
    with pytest.raises(MeasurementError, match="too little"):
        held_step((1.2, 1.2, 1.19), (0.5, 0.5, 0.49))


@pytest.mark.parametrize("top_held", [1.2 - 0.2 * 0.9, 1.2 - 1.3 * 0.9, 1.2 + 0.9])
def test_implausible_coupling_fails(top_held):
    with pytest.raises(MeasurementError, match="follows"):
        held_step((1.2, 1.2, top_held), (0.9, 0.9, 0.0))


@pytest.mark.parametrize("top, bottom", [
    ((1.2, float("nan"), 0.3), (0.9, 0.9, 0.0)),
    ((1.2, 1.2, 0.3), (0.9, None, 0.0)),
    ((1.2, "x", 0.3), (0.9, 0.9, 0.0)),
])
def test_bad_values_fail(top, bottom):
    with pytest.raises(MeasurementError):
        held_step(top, bottom)
