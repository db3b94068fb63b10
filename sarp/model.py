"""Parameters of the real-number model, fitted from transistor runs of one corner."""

import math
from dataclasses import dataclass

import numpy as np

from sarp import MeasurementError, checks, samples

PERIOD = 20e-9
READ_DELAY = 1.5e-9
READ_WINDOW = 1.0e-9
STEP_SETTLING = 2.0e-9
STEP_GUARD = 0.2e-9
DRIFT_DEGREE = 2
FULL_SCALE = 0.5
FIT_MARGIN = 0.025
DRIFT_RESIDUAL = 1e4
BOLTZMANN_OVER_CHARGE = 8.617333e-5
INJECTION_DEGREE = 8
GATE_RANGE = (-0.45, 0.1)
GATE_POWERS = 4
GATE_ORDERS = 2
TRAJECTORY_STEP = 0.1e-9
SETTLING_SPAN = (0.1, 0.005)
LEAST_LAG = 3e-3
SLOPE_SPAN = 1e-9
STRONG_WINDOW = (1.0e-9, 0.3e-9)
SLEW_OFFSETS = np.linspace(-FULL_SCALE, FULL_SCALE, 7)
SLEW_RATES = (-80e6, -40e6, 40e6, 80e6)
SLEW_CROSSING = 15.1e-9
SLEW_SPAN = (3.1e-9, 0.9e-9)
SLEW_VECTORS = ["v(xdut.smp)", "v(hold)"] + [f"v({node}{side})" for side in "pn" for node in ("bot", "top")]
LEAST_LIFT_SPAN = 0.02
RAMP_VECTORS = ["v(clk)", "v(xdut.trk)", "v(xdut.smp)", "v(hold)", "v(dacp)"] + [
    f"v({node})" for side in "pn" for node in
    (f"in{side}", f"bot{side}", f"top{side}", f"xdut.xpair.xbs{side}.gate", f"xdut.xpair.xbs{side}.cbb",
     f"xdut.xpair.xrs{side}.drvs")]


@dataclass(frozen=True)
class RampRecord:
    """One held sample of the ramp run, on one side."""

    vin: float
    bottom: float
    top: float
    held: float
    drift: float
    jump: float
    step: float
    vgs: float
    lag: float
    slope: float
    input_slope: float
    track: float
    strong_lift: np.ndarray
    strong_slope: np.ndarray
    since_track: np.ndarray
    track_lag: np.ndarray
    track_vgs: np.ndarray


def polyfit(x, y, degree, name):
    """Least-squares polynomial, lowest power first."""
    x = checks.vector(x, f"{name} x", degree + 2)
    y = checks.vector(y, f"{name} y", degree + 2)
    if x.size != y.size:
        raise MeasurementError(f"{name}: {x.size} inputs but {y.size} values")
    if np.ptp(x) == 0.0:
        raise MeasurementError(f"{name}: every input is the same")
    return [float(c) for c in np.polynomial.polynomial.polyfit(x, y, degree)]


def polyval(coefficients, x):
    return np.polynomial.polynomial.polyval(x, coefficients)


def phase_edges(data, vdd):
    """Edges of the clock and of the phases that the model takes from it."""
    time = data["time"]
    half = vdd / 2
    step = float(np.max(data["v(dacp)"]) - np.min(data["v(dacp)"]))
    if step < 1e-3:
        raise MeasurementError(f"the CDAC level steps by {step:.3g} V, so the attenuation is undefined")
    return {
        "clock_rise": samples.edges(time, data["v(clk)"], half, True),
        "clock_fall": samples.edges(time, data["v(clk)"], half, False),
        "track": samples.edges(time, data["v(xdut.trk)"], half, True),
        "sample": samples.edges(time, data["v(xdut.smp)"], half, False),
        "hold": samples.edges(time, data["v(hold)"], half, True),
        "release": samples.edges(time, data["v(hold)"], half, False),
        "strong": samples.edges(time, data["v(xdut.xpair.xrsp.drvs)"], half, True),
        "step": samples.edges(time, data["v(dacp)"], float(np.min(data["v(dacp)"])) + 0.5 * step, True),
    }


def timing(edges):
    """Median delay of each phase edge from the clock edge before it."""
    def delay(name, clock):
        clocks = edges[clock]
        values = []
        for event in edges[name]:
            before = clocks[clocks < event]
            if before.size:
                values.append(event - before[-1])
        if not values:
            raise MeasurementError(f"no {name} edge follows a clock edge")
        return float(np.median(values))

    return {
        "t_track": delay("track", "clock_rise"),
        "t_sample": delay("sample", "clock_fall"),
        "t_hold": delay("hold", "clock_fall"),
        "t_release": delay("release", "clock_rise"),
        "t_strong": delay("strong", "clock_rise"),
    }


def span_slope(time, wave, start, stop, points=41):
    """Least-squares slope of a sampled wave over [start, stop]."""
    grid = np.linspace(start, stop, points)
    return float(np.polynomial.polynomial.polyfit(grid - start, np.interp(grid, time, wave), 1)[1])


def ramp_records(data, vdd, side, edges=None, first_hold=1):
    """Every held sample of one side after the first, with the track-mode state at its sampling instant."""
    time = data["time"]
    edges = phase_edges(data, vdd) if edges is None else edges
    vin, bottom, top = data[f"v(in{side})"], data[f"v(bot{side})"], data[f"v(top{side})"]
    gate, cbb = data[f"v(xdut.xpair.xbs{side}.gate)"], data[f"v(xdut.xpair.xbs{side}.cbb)"]
    dac = data["v(dacp)"]

    def at(values, instant):
        return float(samples.sample_at(time, values, instant)[0])

    records = []
    for hold in edges["hold"][first_hold:]:
        instant = edges["sample"][edges["sample"] < hold]
        start = edges["track"][edges["track"] < hold]
        step = edges["step"][edges["step"] > hold]
        release = edges["release"][edges["release"] > hold]
        if instant.size == 0 or start.size == 0:
            raise MeasurementError(f"hold at {hold:.6g} s has no track phase before it")
        if step.size == 0 or release.size == 0:
            break
        instant, start, step, release = instant[-1], start[-1], step[0], release[0]
        strong = edges["strong"][(edges["strong"] < instant) & (edges["strong"] > instant - PERIOD / 2)]
        if strong.size == 0:
            raise MeasurementError(f"the strong top-plate switch does not open in the track before {instant:.6g} s")
        window = np.arange(strong[-1] - STRONG_WINDOW[0], strong[-1] - STRONG_WINDOW[1], TRAJECTORY_STEP)
        if step - STEP_GUARD < hold + READ_DELAY + READ_WINDOW or step + STEP_SETTLING + READ_WINDOW > release:
            raise MeasurementError(f"the CDAC step at {step:.6g} s leaves no read in the hold at {hold:.6g} s")

        # The top plate drifts in hold where its reset switches leak, so each read
        # is carried to the step along its own slope before the two are compared
        read = hold + READ_DELAY + 0.5 * READ_WINDOW
        settled = step + STEP_SETTLING + 0.5 * READ_WINDOW
        held = checks.span_mean(time, top, hold + READ_DELAY, hold + READ_DELAY + READ_WINDOW)
        stepped = checks.span_mean(time, top, step + STEP_SETTLING, step + STEP_SETTLING + READ_WINDOW)
        drift = span_slope(time, top, hold + READ_DELAY, step - STEP_GUARD)
        stepped_drift = span_slope(time, top, step + STEP_SETTLING, step + STEP_SETTLING + READ_WINDOW)

        lag = at(vin, instant) - at(cbb, instant)
        since = np.arange(TRAJECTORY_STEP, instant - start, TRAJECTORY_STEP)
        inputs = samples.sample_at(time, vin, start + since)
        records.append(RampRecord(
            vin=at(vin, instant),
            bottom=at(bottom, instant),
            top=at(top, instant),
            held=held,
            drift=drift,
            jump=(stepped - stepped_drift * (settled - step)) - (held + drift * (step - read)),
            step=at(dac, step + STEP_SETTLING) - at(dac, hold + READ_DELAY),
            vgs=at(gate, instant) - max(at(vin, instant), at(bottom, instant)),
            lag=lag,
            slope=(at(bottom, instant) - at(top, instant)
                   - at(bottom, instant - SLOPE_SPAN) + at(top, instant - SLOPE_SPAN)) / SLOPE_SPAN,
            input_slope=(at(vin, instant) - at(vin, instant - SLOPE_SPAN)) / SLOPE_SPAN,
            track=instant - start,
            strong_lift=samples.sample_at(time, top, window) - vdd,
            strong_slope=(samples.sample_at(time, bottom - top, window + 0.5 * TRAJECTORY_STEP)
                          - samples.sample_at(time, bottom - top, window - 0.5 * TRAJECTORY_STEP)) / TRAJECTORY_STEP,
            since_track=since,
            track_lag=inputs - samples.sample_at(time, cbb, start + since),
            track_vgs=samples.sample_at(time, gate, start + since) - inputs,
        ))
    if len(records) < 8:
        raise MeasurementError(f"side {side}: {len(records)} held samples, at least 8 are needed")
    return records


def slew_pairs(vdd):
    """Level and slew of the input at each sampling instant of the slew run, both inside the rails."""
    pairs = []
    for offset in SLEW_OFFSETS:
        for rate in SLEW_RATES:
            level = 0.5 * vdd + offset
            start, end = level - SLEW_SPAN[0] * rate, level + SLEW_SPAN[1] * rate
            if 0.0 <= min(start, end) and max(start, end) <= vdd:
                pairs.append((float(level), rate))
    return pairs


def slew_source(pairs, vdd, period=PERIOD):
    """PWL points of the positive leg: flat in track, a ramp through each crossing, the next level set in hold."""
    points = [(0.0, pairs[0][0] - SLEW_SPAN[0] * pairs[0][1])]
    for index, (level, rate) in enumerate(pairs):
        crossing = (index + 1) * period + SLEW_CROSSING
        following = pairs[index + 1] if index + 1 < len(pairs) else (level, 0.0)
        end = level + SLEW_SPAN[1] * rate
        points += [(crossing - SLEW_SPAN[0], level - SLEW_SPAN[0] * rate), (crossing + SLEW_SPAN[1], end),
                   (crossing + 0.3 * period, end),
                   (crossing + 0.35 * period, following[0] - SLEW_SPAN[0] * following[1])]
    return points


def slew_records(data, vdd, side):
    """Charge, top-plate lift and held value of one side at every sampling instant of the slew run after the first."""
    time = data["time"]
    instants = samples.edges(time, data["v(xdut.smp)"], vdd / 2, False)[1:]
    held = samples.held_samples(time, data[f"v(top{side})"], data["v(hold)"], vdd / 2, READ_DELAY, READ_WINDOW)[1:]
    count = min(instants.size, held.size)
    bottom = samples.sample_at(time, data[f"v(bot{side})"], instants[:count])
    lift = samples.sample_at(time, data[f"v(top{side})"], instants[:count]) - vdd
    return {"u": bottom - lift, "lift": lift, "held": held[:count]}


def column(records, name):
    return np.array([getattr(record, name) for record in records])


def fit_hold(records, vdd, sides):
    """Attenuation and top-plate injection: held = VDD - (k0 + k1 u) (u - dac) + injection(u).

    u is the charge that the top plate keeps at the sampling instant, as a
    voltage: the bottom plate less the top plate's lift above VDD. k comes
    from the CDAC step in each hold, read with the top plate's drift taken
    out, and changes a little with the top plate's level. The injection is a
    Chebyshev series over 0 to VDD, which follows the ripple that the top
    plate's junctions and the comparator's gate leave on the held value.
    Each side after the first gets an offset of its own, which the model
    leaves out, because an offset between the sides is no distortion.

    Only the samples within full scale (each leg VDD/2 +- FULL_SCALE) and
    FIT_MARGIN beyond are fitted. Within 30 mV of either rail the held value
    bends by a few hundred uV as the switch runs out of overdrive, and a
    series that follows those samples rings by tens of uV inside the range.
    """
    u = column(records, "bottom") - (column(records, "top") - vdd)
    inside = np.abs(u - 0.5 * vdd) <= FULL_SCALE + FIT_MARGIN
    records = [record for record, kept in zip(records, inside) if kept]
    sides, u = np.asarray(sides)[inside], u[inside]
    step = column(records, "step")
    if np.any(np.abs(step) < 1e-3):
        raise MeasurementError("a CDAC step is under 1 mV, so the attenuation is undefined")
    gain = column(records, "jump") / step
    k0, k1 = polyfit(u, gain, 1, "attenuation")
    if not 0.5 < k0 < 1.0:
        raise MeasurementError(f"attenuation {k0:.4g} lies outside 0.5 to 1")

    offsets = [(sides == side).astype(float) for side in sorted(set(sides))[1:]]
    scaled = 2.0 * u / vdd - 1.0
    basis = np.polynomial.chebyshev.chebvander(scaled, INJECTION_DEGREE)
    matrix = np.column_stack(offsets + [basis]) if offsets else basis
    if matrix.shape[0] < matrix.shape[1] + 4:
        raise MeasurementError(f"{matrix.shape[0]} held samples for {matrix.shape[1]} injection terms")
    error = column(records, "held") - vdd + (k0 + k1 * u) * u
    solution, *_ = np.linalg.lstsq(matrix, error, rcond=None)
    return k0, k1, [float(value) for value in solution[len(offsets):]]


def fit_drift(records, vdd, temperature):
    """Top-plate drift in hold: dtop/dt = (d0 + d1 x + d2 x^2) (1 - exp(-x / VT)), x = VDD - top.

    The off reset PMOS leak from VDD into the held top plate, which matters
    hot and fast (at fast_hot the top plate climbs by up to 0.85 mV/ns).
    Their subthreshold current dies as 1 - exp(-x / VT) while the top plate
    comes up to VDD, with VT = kT/q at the corner, and the polynomial takes
    DIBL and the drain junctions. Each hold's slope before the CDAC step is
    fitted against its held read, where the CDAC is at rest as in the SAR's
    first read.
    """
    temperature = checks.number(temperature, "temperature")
    if not -60.0 < temperature < 200.0:
        raise MeasurementError(f"temperature {temperature:.4g} C lies outside -60 to 200 C")
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    top, drift = column(records, "held"), column(records, "drift")
    if np.ptp(top) < 0.5 * vdd:
        raise MeasurementError(f"held values span {np.ptp(top):.3g} V, under half of VDD")
    x = vdd - top
    basis = np.column_stack([x ** power * (1.0 - np.exp(-x / thermal)) for power in range(DRIFT_DEGREE + 1)])
    solution, *_ = np.linalg.lstsq(basis, drift, rcond=None)
    # Off by this much, the drift moves a read 2.5 ns later by 25 uV
    residual = float(np.sqrt(np.mean((basis @ solution - drift) ** 2)))
    if residual > DRIFT_RESIDUAL:
        raise MeasurementError(f"the top plate's drift in hold departs from its fit by {residual:.3g} V/s rms")
    return {"vt": thermal, "drift": [float(value) for value in solution]}


def fit_lift(slew, vdd, k0, k1, injection):
    """Held value with the top plate lifted at sampling: + lift (l0 + l1 x + l2 x^2) + l3 lift^2, x = 2u/VDD - 1.

    The weak switch opens 100 to 200 ps after smp falls, and meanwhile the
    loop still moves charge in proportion to its current, which is the top
    plate's lift over the weak path. The share of the weak switch's own
    charge that the top plate keeps follows the main switch's resistance at
    the input level, hence the terms in x. The slew run crosses each level
    at up to 80 mV/ns, as a full-scale input near Nyquist does, and leaves
    the ramp's static transfer as the rest of each held value.
    """
    u = np.concatenate([side["u"] for side in slew])
    lift = np.concatenate([side["lift"] for side in slew])
    held = np.concatenate([side["held"] for side in slew])
    if np.ptp(lift) < LEAST_LIFT_SPAN:
        raise MeasurementError(f"the top plate's lift at sampling spans {np.ptp(lift) * 1e3:.3g} mV in the slew run, "
                               f"at least {LEAST_LIFT_SPAN * 1e3:.3g} mV are needed")
    x = 2.0 * u / vdd - 1.0
    static = vdd - (k0 + k1 * u) * u + np.polynomial.chebyshev.chebval(x, injection)
    offsets = [np.ones_like(u)] + [np.concatenate([np.full(side["u"].size, float(index == which))
                                                   for which, side in enumerate(slew)])
                                   for index in range(1, len(slew))]
    matrix = np.column_stack(offsets + [lift, lift * x, lift * x ** 2, lift ** 2])
    if matrix.shape[0] < matrix.shape[1] + 8:
        raise MeasurementError(f"{matrix.shape[0]} held samples of the slew run for {matrix.shape[1]} terms")
    solution, *_ = np.linalg.lstsq(matrix, held - static, rcond=None)
    terms = [float(value) for value in solution[len(offsets):]]
    return {"lift": terms[:3], "lift_square": terms[3]}


def fit_top_path(records, vdd, cs):
    """Resistance from the top plate to VDD in track: top - VDD = R Cs d(bottom - top)/dt + offset."""
    slope = column(records, "slope")
    lift = column(records, "top") - vdd
    matrix = np.column_stack([cs * slope, np.ones_like(slope)])
    (resistance, _), *_ = np.linalg.lstsq(matrix, lift, rcond=None)
    if not resistance > 0.0:
        raise MeasurementError(f"top-plate path resistance {resistance:.4g} ohm is not positive")
    return float(resistance)


def fit_strong_path(records, cs, rtop):
    """Resistance from the top plate to VDD while the strong reset switch is on, as fit_top_path.

    The strong switch opens with rst, well into track, which leaves the weak
    path less than three of its time constants before the sampling instant
    at slow. Its window ends just before the gate's edge kicks the top plate.
    """
    lift = np.concatenate([record.strong_lift for record in records])
    slope = np.concatenate([record.strong_slope for record in records])
    matrix = np.column_stack([cs * slope, np.ones_like(slope)])
    (resistance, _), *_ = np.linalg.lstsq(matrix, lift, rcond=None)
    if not 0.0 < resistance < 0.5 * rtop:
        raise MeasurementError(f"strong top-plate path {resistance:.4g} ohm lies outside 0 to half the weak "
                               f"path's {rtop:.4g} ohm")
    return float(resistance)


def fit_gate(positive, negative):
    """Gate drive in track: VGS = vgs_final(vin) - eta (vin - cbb), cbb' = (vin - cbb)/tau(vin) from t_gate on.

    Each sample's CB bottom-plate lag is followed through its track phase.
    Below a tenth of the input and well above the ramp's own lag it is a
    clean exponential, whose log gives tau and, traced back to the full
    input, the start t_gate. Early in track the lag falls more slowly, and at
    low inputs the kick at the start of track can take it through that band
    and back, but what the sample sees is the late part, so only the trace
    after its last visit above the band is fitted. The gate's VGS against the lag
    gives eta, the share of the lag that reaches the gate.

    A ramp is followed with less lag than tau times its slope, because the
    input also reaches CB's bottom plate through capacitance. The two sides
    ramp in opposite directions, so at one input the difference of their
    lags at the sampling instant over the difference of their slopes is the
    ramp's time constant, tau_ramp.
    """
    records = positive + negative
    vin = column(records, "vin")
    taus, starts, inputs, lags, drops = [], [], [], [], []
    for record in records:
        if record.vin < 0.15:
            continue
        upper = SETTLING_SPAN[0] * record.vin
        lower = max(SETTLING_SPAN[1] * record.vin, LEAST_LAG, 5.0 * abs(record.lag))
        # Only the part after the lag last stood above the band: the kick at the
        # start of track can carry a low input's lag through the band and back
        above = np.flatnonzero(record.track_lag >= upper)
        late = record.since_track > (record.since_track[above[-1]] if above.size else -np.inf)
        clean = late & (record.track_lag < upper) & (record.track_lag > lower)
        if clean.sum() < 4:
            continue
        intercept, slope = np.polynomial.polynomial.polyfit(
            record.since_track[clean], np.log(record.track_lag[clean]), 1)
        if slope >= 0.0:
            raise MeasurementError(f"CB's bottom-plate lag grows in track at vin = {record.vin:.3g} V")
        taus.append(-1.0 / slope)
        starts.append((math.log(record.vin) - intercept) / slope)
        inputs.append(record.vin)
        lags.append(record.track_lag[clean] - record.lag)
        drops.append(record.vgs - record.track_vgs[clean])
    # The start-of-track kick bends a few low inputs' traces; they are left out
    taus, starts, inputs = np.array(taus), np.array(starts), np.array(inputs)
    typical = np.abs(taus / np.median(taus) - 1.0) < 0.5
    if typical.sum() < 6:
        raise MeasurementError(f"{typical.sum()} samples show CB's bottom plate settling cleanly, at least 6 are needed")

    lags, drops = np.concatenate(lags), np.concatenate(drops)
    eta = float(np.sum(drops * lags) / np.sum(lags ** 2))
    # Above 1 the gate also lags CB's top through the lift device, by more
    # the faster CB's bottom still moves
    if not 0.3 < eta <= 1.5:
        raise MeasurementError(f"eta {eta:.4g} lies outside 0.3 to 1.5")
    # tau_ramp, at the inputs of the first side
    other = sorted(negative, key=lambda record: record.vin)
    other_vin = column(other, "vin")
    ramp_inputs, ramp_taus = [], []
    for record in positive:
        if not other_vin[0] + 0.05 < record.vin < other_vin[-1] - 0.05:
            continue
        slope = np.interp(record.vin, other_vin, column(other, "input_slope"))
        if abs(record.input_slope - slope) < 1e3:
            raise MeasurementError("the two sides ramp at the same slope, so tau_ramp is undefined")
        ramp_inputs.append(record.vin)
        ramp_taus.append((record.lag - np.interp(record.vin, other_vin, column(other, "lag")))
                         / (record.input_slope - slope))
    if len(ramp_taus) < 6:
        raise MeasurementError(f"{len(ramp_taus)} inputs are common to both ramps, at least 6 are needed")

    return {"eta": eta,
            "vgs_final": polyfit(vin, column(records, "vgs") + eta * column(records, "lag"), 3, "final VGS"),
            "tau_ramp": polyfit(ramp_inputs, ramp_taus, 2, "ramp tracking"),
            "tau": polyfit(inputs[typical], taus[typical], 2, "gate settling"),
            "t_gate": polyfit(inputs[typical], starts[typical], 1, "gate start")}


def read_sweep(path):
    """Conductance table of a DC sweep written by wrdata: rows of (vin, current), vin inner, VGS outer."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: unreadable sweep ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 4:
        raise MeasurementError(f"{path}: expected two columns of at least 4 rows, found shape {table.shape}")
    vin, current = checks.vector(table[:, 0], "vin"), checks.vector(table[:, 1], "current")
    restarts = np.flatnonzero(np.diff(vin) < 0)
    inner = int(restarts[0]) + 1 if restarts.size else vin.size
    if vin.size % inner:
        raise MeasurementError(f"{path}: {vin.size} rows do not split into sweeps of {inner}")
    return vin[:inner], current.reshape(-1, inner)


def fit_switch(vin_axis, vgs_axis, current, vds, vgs_final):
    """Main switch in track: G = exp(sum of a_ji vin^i dV^j) / ron(vin), dV = VGS - vgs_final(vin).

    ron is fitted along vgs_final, and the exponent, zero at dV = 0, over
    GATE_RANGE, which covers the gate's rise early in track.
    """
    conductance = np.abs(current) / vds
    if conductance.shape != (len(vgs_axis), len(vin_axis)):
        raise MeasurementError(f"conductance table {conductance.shape} does not match its axes")
    final = polyval(vgs_final, vin_axis)
    if final.min() + GATE_RANGE[0] < vgs_axis[0] or final.max() + GATE_RANGE[1] > vgs_axis[-1]:
        raise MeasurementError(f"final VGS {final.min():.3g} to {final.max():.3g} V and the gate range "
                               f"leave the swept VGS")
    at_final = np.array([np.interp(vgs, vgs_axis, conductance[:, index]) for index, vgs in enumerate(final)])
    if at_final.min() <= 0.0 or conductance.min() <= 0.0:
        raise MeasurementError("the main switch does not conduct over the swept range")

    vin, vgs = np.meshgrid(vin_axis, vgs_axis)
    delta = vgs - polyval(vgs_final, vin)
    inside = (delta >= GATE_RANGE[0]) & (delta <= GATE_RANGE[1])
    terms = [(power, order) for power in range(1, GATE_POWERS + 1) for order in range(GATE_ORDERS + 1)]
    matrix = np.column_stack([delta[inside] ** power * vin[inside] ** order for power, order in terms])
    ratio = np.log(conductance / at_final[None, :])[inside]
    solution, *_ = np.linalg.lstsq(matrix, ratio, rcond=None)
    return {"ron": polyfit(vin_axis, 1.0 / at_final, 4, "on-resistance"),
            "gate": [float(value) for value in solution]}


def fit_corner(positive, negative, edges, slew, vdd, temperature, cs, gate, switch):
    """Every model parameter of one corner, from both sides' ramp records pooled, the slew run, the gate's fit and
    the switch's."""
    records = positive + negative
    k, k_level, injection = fit_hold(records, vdd, ["p"] * len(positive) + ["n"] * len(negative))
    rtop = fit_top_path(records, vdd, cs)
    parameters = {"vdd": vdd, "cs": cs, "attenuation": k, "attenuation_level": k_level, "ct": cs * (1.0 - k) / k,
                  "injection": injection, "rtop": rtop, "rstrong": fit_strong_path(records, cs, rtop)}
    parameters.update(fit_lift(slew, vdd, k, k_level, injection))
    parameters.update(fit_drift(records, vdd, temperature))
    parameters.update(gate)
    parameters.update(timing(edges))
    parameters.update(switch)
    return parameters


SCALARS = ("vdd", "cs", "ct", "attenuation", "attenuation_level", "rtop", "rstrong", "eta", "vt", "lift_square",
           "t_track", "t_sample", "t_hold", "t_release", "t_strong")
POLYNOMIALS = {"injection": INJECTION_DEGREE + 1, "vgs_final": 4, "tau": 3, "tau_ramp": 3, "t_gate": 2, "ron": 5,
               "gate": GATE_POWERS * (GATE_ORDERS + 1), "drift": DRIFT_DEGREE + 1, "lift": 3}


def svh(parameters, rs):
    """The parameter overrides of sarp_frontend, as SystemVerilog."""
    lines = []
    values = {"RS": rs, "GATE_LOW": GATE_RANGE[0], "T_FIT_READ": READ_DELAY + 0.5 * READ_WINDOW}
    for name in SCALARS:
        values[name.upper()] = checks.number(parameters[name], name)
    for name, count in POLYNOMIALS.items():
        coefficients = parameters[name]
        if len(coefficients) != count:
            raise MeasurementError(f"{name} has {len(coefficients)} coefficients, expected {count}")
        for power, value in enumerate(coefficients):
            values[f"{name.upper()}_{power}"] = checks.number(value, f"{name}[{power}]")
    for name, value in values.items():
        lines.append(f"localparam real {name} = {value!r};")
    overrides = ", ".join(f".{name}({name})" for name in values)
    lines.append(f"`define SARP_PARAMETERS #({overrides})")
    return "\n".join(lines) + "\n"


def printable(parameters):
    """Fitted parameters as name = number lines, in SI units."""
    lines = []
    for name in SCALARS:
        lines.append((f"fit_{name}", parameters[name]))
    for name in POLYNOMIALS:
        for power, value in enumerate(parameters[name]):
            lines.append((f"fit_{name}_{power}", value))
    return lines


def read_held(path, expected):
    """Held differential samples written by the model's testbench, one number a line."""
    try:
        with open(path) as handle:
            text = handle.read().split()
    except OSError as error:
        raise MeasurementError(f"{path}: no model output ({error})") from None
    try:
        values = [float(word) for word in text]
    except ValueError as error:
        raise MeasurementError(f"{path}: garbled model output ({error})") from None
    values = checks.vector(values, "model samples")
    if values.size != expected:
        raise MeasurementError(f"{path}: {values.size} samples, expected {expected}")
    return values


def error_db(model_db, transistor_db):
    model_db = checks.number(model_db, "model SFDR")
    transistor_db = checks.number(transistor_db, "transistor SFDR")
    return abs(model_db - transistor_db)

