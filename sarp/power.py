"""Average supply power from a source current."""

import numpy as np

from sarp import MeasurementError, checks


def average_power(time, current, vdd, t_start, t_stop):
    """Mean of -vdd*current over [t_start, t_stop], trapezoidal in time."""
    time = checks.time_base(time)
    current = checks.matching(time, current, "current")
    if np.ndim(vdd) == 0:
        supply = checks.number(vdd, "vdd")
    else:
        supply = checks.matching(time, vdd, "vdd")
    t_start = checks.number(t_start, "t_start")
    t_stop = checks.number(t_stop, "t_stop")
    if not t_start < t_stop:
        raise MeasurementError(f"t_start {t_start:g} s must lie before t_stop {t_stop:g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasurementError(
            f"span [{t_start:g}, {t_stop:g}] s is not inside the record [{time[0]:g}, {time[-1]:g}] s")

    # ngspice counts current into the + terminal, so a supply that delivers power reads negative
    return checks.span_mean(time, -supply * current, t_start, t_stop)
