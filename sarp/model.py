"""Parameters of the real-number model, fitted from transistor runs of one corner."""

import math
from dataclasses import dataclass

import numpy as np

from sarp import MeasurementError, checks, samples

PERIOD = 20e-9
READ_DELAY = 1.5e-9
READ_WINDOW = 1.0e-9
STEP_SETTLING = 2.0e-9
INJECTION_DEGREE = 8
GATE_RANGE = (-0.45, 0.1)
GATE_POWERS = 4
GATE_ORDERS = 2
TRAJECTORY_STEP = 0.1e-9
SETTLING_SPAN = (0.1, 0.005)
LEAST_LAG = 3e-3
SLOPE_SPAN = 1e-9
RAMP_VECTORS = ["v(clk)", "v(xdut.trk)", "v(xdut.smp)", "v(hold)", "v(dacp)"] + [
    f"v({node})" for side in "pn" for node in
    (f"in{side}", f"bot{side}", f"top{side}", f"xdut.xpair.xbs{side}.gate", f"xdut.xpair.xbs{side}.cbb")]


@dataclass(frozen=True)
class RampRecord:
    """One held sample of the ramp run, on one side."""

    vin: float
    bottom: float
    top: float
    held: float
    stepped: float
    step: float
    vgs: float
    lag: float
    slope: float
    input_slope: float
    track: float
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
    }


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
        if step < hold + READ_DELAY + READ_WINDOW or step + STEP_SETTLING + READ_WINDOW > release:
            raise MeasurementError(f"the CDAC step at {step:.6g} s leaves no read in the hold at {hold:.6g} s")

        lag = at(vin, instant) - at(cbb, instant)
        since = np.arange(TRAJECTORY_STEP, instant - start, TRAJECTORY_STEP)
        inputs = samples.sample_at(time, vin, start + since)
        records.append(RampRecord(
            vin=at(vin, instant),
            bottom=at(bottom, instant),
            top=at(top, instant),
            held=checks.span_mean(time, top, hold + READ_DELAY, hold + READ_DELAY + READ_WINDOW),
            stepped=checks.span_mean(time, top, step + STEP_SETTLING, step + STEP_SETTLING + READ_WINDOW),
            step=at(dac, step + STEP_SETTLING) - at(dac, hold + READ_DELAY),
            vgs=at(gate, instant) - max(at(vin, instant), at(bottom, instant)),
            lag=lag,
            slope=(at(bottom, instant) - at(top, instant)
                   - at(bottom, instant - SLOPE_SPAN) + at(top, instant - SLOPE_SPAN)) / SLOPE_SPAN,
            input_slope=(at(vin, instant) - at(vin, instant - SLOPE_SPAN)) / SLOPE_SPAN,
            track=instant - start,
            since_track=since,
            track_lag=inputs - samples.sample_at(time, cbb, start + since),
            track_vgs=samples.sample_at(time, gate, start + since) - inputs,
        ))
    if len(records) < 8:
        raise MeasurementError(f"side {side}: {len(records)} held samples, at least 8 are needed")
    return records


def column(records, name):
    return np.array([getattr(record, name) for record in records])


def fit_hold(records, vdd, sides):
    """Attenuation and top-plate injection: held = VDD - (k0 + k1 u) (u - dac) + injection(u).

    u is the charge that the top plate keeps at the sampling instant, as a
    voltage: the bottom plate less the top plate's lift above VDD. k comes
    from the CDAC step in each hold, and changes a little with the top
    plate's level. The injection is a Chebyshev series over 0 to VDD, which
    follows the ripple that the top plate's junctions and the comparator's
    gate leave on the held value. Each side after the first gets an offset
    of its own, which the model leaves out, because an offset between the
    sides is no distortion.
    """
    u = column(records, "bottom") - (column(records, "top") - vdd)
    step = column(records, "step")
    if np.any(np.abs(step) < 1e-3):
        raise MeasurementError("a CDAC step is under 1 mV, so the attenuation is undefined")
    gain = (column(records, "stepped") - column(records, "held")) / step
    k0, k1 = polyfit(u, gain, 1, "attenuation")
    if not 0.5 < k0 < 1.0:
        raise MeasurementError(f"attenuation {k0:.4g} lies outside 0.5 to 1")

    sides = np.asarray(sides)
    offsets = [(sides == side).astype(float) for side in sorted(set(sides))[1:]]
    scaled = 2.0 * u / vdd - 1.0
    basis = np.polynomial.chebyshev.chebvander(scaled, INJECTION_DEGREE)
    matrix = np.column_stack(offsets + [basis]) if offsets else basis
    if matrix.shape[0] < matrix.shape[1] + 4:
        raise MeasurementError(f"{matrix.shape[0]} held samples for {matrix.shape[1]} injection terms")
    error = column(records, "held") - vdd + (k0 + k1 * u) * u
    solution, *_ = np.linalg.lstsq(matrix, error, rcond=None)
    return k0, k1, [float(value) for value in solution[len(offsets):]]


def fit_top_path(records, vdd, cs):
    """Resistance from the top plate to VDD in track: top - VDD = R Cs d(bottom - top)/dt + offset."""
    slope = column(records, "slope")
    lift = column(records, "top") - vdd
    matrix = np.column_stack([cs * slope, np.ones_like(slope)])
    (resistance, _), *_ = np.linalg.lstsq(matrix, lift, rcond=None)
    if not resistance > 0.0:
        raise MeasurementError(f"top-plate path resistance {resistance:.4g} ohm is not positive")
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


def fit_corner(positive, negative, edges, vdd, cs, gate, switch):
    """Every model parameter of one corner, from both sides' ramp records pooled, the gate's fit and the switch's."""
    records = positive + negative
    k, k_level, injection = fit_hold(records, vdd, ["p"] * len(positive) + ["n"] * len(negative))
    parameters = {"vdd": vdd, "cs": cs, "attenuation": k, "attenuation_level": k_level, "ct": cs * (1.0 - k) / k,
                  "injection": injection, "rtop": fit_top_path(records, vdd, cs)}
    parameters.update(gate)
    parameters.update(timing(edges))
    parameters.update(switch)
    return parameters


SCALARS = ("vdd", "cs", "ct", "attenuation", "attenuation_level", "rtop", "eta",
           "t_track", "t_sample", "t_hold", "t_release")
POLYNOMIALS = {"injection": INJECTION_DEGREE + 1, "vgs_final": 4, "tau": 3, "tau_ramp": 3, "t_gate": 2, "ron": 5, "gate": GATE_POWERS * (GATE_ORDERS + 1)}


def svh(parameters, rs):
    """The parameter overrides of sarp_frontend, as SystemVerilog."""
    lines = []
    values = {"RS": rs, "GATE_LOW": GATE_RANGE[0]}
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

