"""Hold pedestal of one side, as the charge that the SAR will read."""

from sarp import MeasurementError, checks

# Least bottom-plate move between the sampling edge and the read that still fixes the coupling
LEAST_MOVE = 0.05


def held_step(top, bottom):
    """Step of the held top-plate value across the sampling edge, in volts.

    top and bottom are (before, after, held): before the top plate floats, just
    before the main switch opens, and as read in hold once the CDAC has moved the
    bottom plate. The floating top plate keeps its charge from after to held, so
    it follows its bottom plate by g = dtop/dbottom over that span. A bottom plate
    still settling at the sampling edge then moves the held value by g times its
    step, not by the top plate's own step.
    """
    (top_before, top_after, top_held), (bottom_before, bottom_after, bottom_held) = (
        [checks.number(value, name) for value in values]
        for values, name in ((top, "top"), (bottom, "bottom")))
    move = bottom_held - bottom_after
    if abs(move) < LEAST_MOVE:
        raise MeasurementError(
            f"the bottom plate moves only {move * 1e3:.3g} mV into hold, too little to find its coupling")
    coupling = (top_held - top_after) / move
    if not 0.5 < coupling < 1.0:
        raise MeasurementError(f"top plate follows its bottom plate by {coupling:.3g}, outside (0.5, 1)")
    return (top_after - top_before) - coupling * (bottom_after - bottom_before)
