#!/usr/bin/env python3
"""Delay, slew and switching energy tables of SG13G2 inverters and NOR2 gates."""

import numpy as np

from kit_sim import (CORNERS, Deck, SweepError, csv_table, fingers, main_wrapper,
                     model_lines, run_decks)

SCRIPT = "sweep_logic.py"

LENGTH = 0.13
INV_WN = [0.5, 1, 2, 4]
NOR_WN = [0.5, 1, 2]
NOR_INPUTS = ["a", "b"]
LOADS_FF = [5, 10, 20, 50]
CHAIN_WN = [0.15, 0.5, 1]
CHAIN_STAGES = 12
CHAIN_MEASURED = range(4, 10)

EDGE = 50e-12
RISE_AT = 0.5e-9
HALF_PERIOD = 2.5e-9
FALL_AT = RISE_AT + HALF_PERIOD
STOP = FALL_AT + HALF_PERIOD
MAX_STEP = 1e-12
SETTLED = 0.02

# First guess of the load inverter input capacitance per um of NMOS width,
# corrected from the simulated charge on later passes
LOAD_GUESS_FF_PER_UM = 5.0
LOAD_PASSES = 3
LOAD_TOLERANCE = 0.01


def transistor(name, drain, gate, source, bulk, model, width):
    return (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"w={width:.4g}u l={LENGTH:g}u ng={fingers(width)}")


def inverter(name, node_in, node_out, supply, wn):
    return [transistor(f"xn{name}", node_out, node_in, "0", "0", "sg13_lv_nmos", wn),
            transistor(f"xp{name}", node_out, node_in, supply, supply, "sg13_lv_pmos", 2 * wn)]


def nor2(name, node_a, node_b, node_out, supply, wn):
    # a drives the PMOS next to the supply, b the PMOS next to the output
    middle = f"m{name}"
    return [transistor(f"xpa{name}", middle, node_a, supply, supply, "sg13_lv_pmos", 4 * wn),
            transistor(f"xpb{name}", node_out, node_b, middle, supply, "sg13_lv_pmos", 4 * wn),
            transistor(f"xna{name}", node_out, node_a, "0", "0", "sg13_lv_nmos", wn),
            transistor(f"xnb{name}", node_out, node_b, "0", "0", "sg13_lv_nmos", wn)]


def bench_head(corner):
    vdd = CORNERS[corner]["vdd"]
    return [*model_lines(corner), ".options method=gear reltol=1e-4",
            f"vin in 0 pwl(0 0 {RISE_AT:g} 0 {RISE_AT + EDGE:g} {vdd:g} "
            f"{FALL_AT:g} {vdd:g} {FALL_AT + EDGE:g} 0)",
            f"vload vl 0 dc {vdd:g}"]


def transient(vectors, output):
    listing = " ".join(vectors)
    return [f"save {listing}", f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
            f"wrdata {output} {listing}"]


def gate_cases(kind):
    if kind == "inv":
        return [(wn, None, load) for wn in INV_WN for load in LOADS_FF]
    return [(wn, pin, load) for wn in NOR_WN for pin in NOR_INPUTS for load in LOADS_FF]


def gate_deck(kind, corner, load_widths, attempt):
    vdd = CORNERS[corner]["vdd"]
    netlist = bench_head(corner)
    vectors = []
    for k, (wn, pin, _) in enumerate(gate_cases(kind)):
        supply = f"s{k}"
        netlist.append(f"vs{k} {supply} 0 dc {vdd:g}")
        if kind == "inv":
            netlist += inverter(f"d{k}", "in", f"o{k}", supply, wn)
        else:
            node_a, node_b = ("in", "0") if pin == "a" else ("0", "in")
            netlist += nor2(f"d{k}", node_a, node_b, f"o{k}", supply, wn)
        netlist.append(f"vq{k} o{k} q{k} dc 0")
        netlist += inverter(f"l{k}", f"q{k}", f"lo{k}", "vl", load_widths[k])
        vectors += [f"v(o{k})", f"i(vs{k})", f"i(vq{k})"]
    return Deck(f"{kind}_{corner}_{attempt}", f"* {kind} delay at {corner}, {attempt}",
                netlist, transient(vectors, "tran.txt"), {"tran.txt": None},
                min_rows=int(STOP / MAX_STEP))


def chain_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    netlist = bench_head(corner)
    vectors = []
    for c, wn in enumerate(CHAIN_WN):
        # The last inverter only loads the final stage
        for stage in range(1, CHAIN_STAGES + 2):
            supply = f"c{c}" if stage in CHAIN_MEASURED else "vl"
            node_in = "in" if stage == 1 else f"n{c}_{stage - 1}"
            netlist += inverter(f"c{c}_{stage}", node_in, f"n{c}_{stage}", supply, wn)
        netlist.append(f"vc{c} c{c} 0 dc {vdd:g}")
        vectors += [f"i(vc{c})"]
        vectors += [f"v(n{c}_{stage})" for stage in range(CHAIN_MEASURED[0] - 1,
                                                          CHAIN_MEASURED[-1] + 1)]
    return Deck(f"chain_{corner}", f"* fanout-1 inverter chain at {corner}",
                netlist, transient(vectors, "tran.txt"), {"tran.txt": None},
                min_rows=int(STOP / MAX_STEP))


# Waveform measurements

def crossing(time, wave, level, rising, start, stop, what):
    inside = (time >= start) & (time <= stop)
    t, w = time[inside], wave[inside]
    if rising:
        hits = np.flatnonzero((w[:-1] < level) & (w[1:] >= level))
    else:
        hits = np.flatnonzero((w[:-1] > level) & (w[1:] <= level))
    if len(hits) == 0:
        raise SweepError(f"{what}: no {'rising' if rising else 'falling'} crossing "
                         f"of {level:.3g} V")
    j = hits[0]
    return t[j] + (level - w[j]) * (t[j + 1] - t[j]) / (w[j + 1] - w[j])


def integral(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(values[inside], time[inside]))


def check_settled(time, wave, vdd, at, high, what):
    value = np.interp(at, time, wave)
    target = vdd if high else 0.0
    if abs(value - target) > SETTLED * vdd:
        raise SweepError(f"{what}: output {value:.3f} V at {at * 1e9:.2f} ns, not settled")


def windows():
    # Keyed by the input edge, each window opens just before it and closes just
    # before the next one
    margin = 0.1e-9
    return {"rise": (RISE_AT - margin, FALL_AT - margin),
            "fall": (FALL_AT - margin, STOP)}


def edge_timing(time, wave, vdd, rising, start, stop, what):
    mid = crossing(time, wave, 0.5 * vdd, rising, start, stop, what)
    low = crossing(time, wave, 0.2 * vdd, rising, start, stop, what)
    high = crossing(time, wave, 0.8 * vdd, rising, start, stop, what)
    return mid, abs(high - low)


def gate_measure(kind, corner, result):
    vdd = CORNERS[corner]["vdd"]
    _, data = result["tran.txt"]
    time = data[:, 0]
    if time[-1] < STOP * (1 - 1e-6):
        raise SweepError(f"{kind} {corner}: transient stopped at {time[-1]:.3g} s")
    input_mid = {"rise": RISE_AT + EDGE / 2, "fall": FALL_AT + EDGE / 2}
    measured = []
    for k, case in enumerate(gate_cases(kind)):
        what = f"{kind} {corner} case {case}"
        out, supply, load = (data[:, 1 + 3 * k + j] for j in range(3))
        check_settled(time, out, vdd, FALL_AT - 0.1e-9, False, what)
        check_settled(time, out, vdd, STOP, True, what)
        check_settled(time, out, vdd, RISE_AT, True, what)
        values = {}
        for edge, (start, stop) in windows().items():
            direction = "fall" if edge == "rise" else "rise"
            mid, slew = edge_timing(time, out, vdd, direction == "rise", start, stop, what)
            values[f"tpd_{direction}"] = mid - input_mid[edge]
            values[f"slew_{direction}"] = slew
            values[f"energy_{direction}"] = -vdd * integral(time, supply, start, stop)
            values[f"charge_{direction}"] = integral(time, load, start, stop)
        if values["tpd_rise"] <= 0 or values["tpd_fall"] <= 0:
            raise SweepError(f"{what}: non-positive delay")
        values["load"] = (values["charge_rise"] - values["charge_fall"]) / 2 / vdd
        measured.append(values)
    return measured


def chain_measure(corner, result):
    vdd = CORNERS[corner]["vdd"]
    _, data = result["tran.txt"]
    time = data[:, 0]
    if time[-1] < STOP * (1 - 1e-6):
        raise SweepError(f"chain {corner}: transient stopped at {time[-1]:.3g} s")
    nodes = list(range(CHAIN_MEASURED[0] - 1, CHAIN_MEASURED[-1] + 1))
    column = 1
    rows = []
    for c, wn in enumerate(CHAIN_WN):
        supply = data[:, column]
        waves = {stage: data[:, column + 1 + j] for j, stage in enumerate(nodes)}
        column += 1 + len(nodes)
        delays = {"rise": [], "fall": []}
        slews = {"rise": [], "fall": []}
        energies = []
        for edge, (start, stop) in windows().items():
            input_rising = edge == "rise"
            crossings = {}
            for stage in nodes:
                # An odd stage inverts the input edge
                rising = input_rising == (stage % 2 == 0)
                what = f"chain {corner} wn={wn} stage {stage}"
                crossings[stage], slew = edge_timing(time, waves[stage], vdd, rising,
                                                     start, stop, what)
                check_settled(time, waves[stage], vdd, stop, rising, what)
                if stage in CHAIN_MEASURED:
                    direction = "rise" if rising else "fall"
                    delays[direction].append(crossings[stage] - crossings[stage - 1])
                    slews[direction].append(slew)
            energies.append(-vdd * integral(time, supply, start, stop) / len(CHAIN_MEASURED))
        tpd_rise, tpd_fall = np.mean(delays["rise"]), np.mean(delays["fall"])
        if min(min(delays["rise"]), min(delays["fall"])) <= 0:
            raise SweepError(f"chain {corner} wn={wn}: non-positive stage delay")
        rows.append((corner, wn, 2 * wn, tpd_rise * 1e12, tpd_fall * 1e12,
                     (tpd_rise + tpd_fall) / 2 * 1e12, np.mean(slews["rise"]) * 1e12,
                     np.mean(slews["fall"]) * 1e12, np.mean(energies) * 1e15))
    return rows


# Tables

def load_error(kind, measured):
    return max(abs(m["load"] * 1e15 / load - 1)
               for (_, _, load), m in zip(gate_cases(kind), measured))


def gate_rows(kind, corner, widths, measured):
    rows = []
    for (wn, pin, load), width, m in zip(gate_cases(kind), widths, measured):
        head = (corner, wn, 2 * wn if kind == "inv" else 4 * wn)
        if kind == "nor2":
            head += (pin,)
        rows.append(head + (load, width, m["load"] * 1e15, m["tpd_rise"] * 1e12,
                            m["tpd_fall"] * 1e12, (m["tpd_rise"] + m["tpd_fall"]) / 2 * 1e12,
                            m["slew_rise"] * 1e12, m["slew_fall"] * 1e12,
                            (m["energy_rise"] + m["energy_fall"]) / 2 * 1e15))
    return rows


STIMULUS_NOTE = (f"L = {LENGTH:g} um, fingers at most 2 um wide. Input is an ideal linear "
                 f"ramp of {EDGE * 1e12:g} ps from 0 to 100 %. tpd is 50 % to 50 %, slew is "
                 "20 % to 80 % of the output, rise and fall name the output edge")
LOAD_NOTE = ("The load is a kit inverter (NMOS load_wn_um, PMOS twice as wide) sized so that "
             "the charge it draws per output edge, mean of rise and fall, is load_ff * VDD. "
             "load_meas_ff is that charge over VDD in this run")
ENERGY_NOTE = ("energy_fj is drawn from the gate's own supply over one output rise and one "
               "fall, halved, so it is the mean per transition with short-circuit current")


def gate_columns(kind):
    columns = [("corner", "-"), ("wn_um", "um"), ("wp_um", "um")]
    if kind == "nor2":
        columns.append(("input", "-"))
    return columns + [("load_ff", "fF"), ("load_wn_um", "um"), ("load_meas_ff", "fF"),
                      ("tpd_rise_ps", "ps"), ("tpd_fall_ps", "ps"), ("tpd_avg_ps", "ps"),
                      ("slew_rise_ps", "ps"), ("slew_fall_ps", "ps"),
                      ("energy_fj", "fJ")]


def sweep(build):
    kinds = ["inv", "nor2"]
    first_widths = {kind: [round(load / LOAD_GUESS_FF_PER_UM, 2) for _, _, load
                           in gate_cases(kind)] for kind in kinds}
    decks = [gate_deck(kind, corner, first_widths[kind], "sizing")
             for corner in CORNERS for kind in kinds]
    decks += [chain_deck(corner) for corner in CORNERS]
    first = run_decks(decks, build)

    # Resize the loads until each draws its nominal charge
    widths = {(kind, corner): first_widths[kind] for kind in kinds for corner in CORNERS}
    measured = {(kind, corner): gate_measure(kind, corner, first[f"{kind}_{corner}_sizing"])
                for kind in kinds for corner in CORNERS}
    for attempt in range(1, LOAD_PASSES + 1):
        open_cases = [key for key in measured
                      if load_error(key[0], measured[key]) > LOAD_TOLERANCE]
        if not open_cases:
            break
        decks = []
        for kind, corner in open_cases:
            widths[kind, corner] = [
                round(max(0.15, w * load * 1e-15 / m["load"]), 2) for w, (_, _, load), m
                in zip(widths[kind, corner], gate_cases(kind), measured[kind, corner])]
            decks.append(gate_deck(kind, corner, widths[kind, corner], f"resize{attempt}"))
        results = run_decks(decks, build)
        for kind, corner in open_cases:
            measured[kind, corner] = gate_measure(kind, corner,
                                                  results[f"{kind}_{corner}_resize{attempt}"])

    tables = []
    for kind in kinds:
        rows = []
        for corner in CORNERS:
            rows += gate_rows(kind, corner, widths[kind, corner], measured[kind, corner])
        if kind == "inv":
            notes = ["Inverter with PMOS twice the NMOS width. " + STIMULUS_NOTE,
                     LOAD_NOTE, ENERGY_NOTE]
        else:
            notes = ["NOR2 with parallel NMOS and a series PMOS pair four times the NMOS width. "
                     "Input a drives the PMOS next to the supply, b the PMOS next to the "
                     "output, the other input is held at 0 V. " + STIMULUS_NOTE,
                     LOAD_NOTE, ENERGY_NOTE]
        name = "delay_inv.csv" if kind == "inv" else "delay_nor2.csv"
        tables.append(csv_table(name, SCRIPT, list(CORNERS), gate_columns(kind), rows, notes))

    rows = []
    for corner in CORNERS:
        rows += chain_measure(corner, first[f"chain_{corner}"])
    columns = [("corner", "-"), ("wn_um", "um"), ("wp_um", "um"), ("tpd_rise_ps", "ps"),
               ("tpd_fall_ps", "ps"), ("tpd_avg_ps", "ps"), ("slew_rise_ps", "ps"),
               ("slew_fall_ps", "ps"), ("energy_fj", "fJ")]
    notes = [f"Chain of {CHAIN_STAGES} equal inverters, each loaded by the next (fanout 1). "
             f"Stages {CHAIN_MEASURED[0]} to {CHAIN_MEASURED[-1]} are measured. "
             "wn_um = 0.15 is the kit minimum width. " + STIMULUS_NOTE,
             "energy_fj is drawn per stage and per transition from the supply of the "
             "measured stages"]
    tables.append(csv_table("delay_chain.csv", SCRIPT, list(CORNERS), columns, rows, notes))
    return tables


if __name__ == "__main__":
    main_wrapper(SCRIPT, sweep, "logic")
