#!/usr/bin/env python3
"""Switch on-resistance, gm/ID and threshold tables of the SG13G2 MOS devices."""

import numpy as np

from kit_sim import (CORNERS, Deck, SweepError, csv_table, main_wrapper, model_lines,
                     run_decks)

SCRIPT = "sweep_mos.py"

WIDTH = 10.0
FINGERS = 5
RON_VDS = 0.01
LIN_VDS = 0.05
RON_STEP = 0.025
GMID_STEP = 0.005
GMID_TABLE_EVERY = 2
BULK_BIAS = [0.0, 0.3, 0.6, 0.9, 1.0, 1.2]
VIN_STEP = 0.01
VIN_TABLE_STEP = 0.05
VGS_FRACTIONS = [0.85, 0.88, 0.95]

# The gate tunnelling current of the model exceeds the channel current in deep
# cut-off at -40 C and turns the terminal current negative, so every table uses
# the channel current of the operating point
CHANNEL_NOTE = "ID is the channel current of the model, without gate and junction leakage"

# Deep cut-off at -40 C lies below what the model resolves (gm turns negative),
# so gm/ID rows start at this current density
DENSITY_FLOOR = 1e-12
ELECTRON_CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23

# Second difference span, centred on mid-supply
D2_SPAN = {"typical": (0.1, 1.1), "slow_cold": (0.04, 1.04)}

DEVICES = {
    "lv_nmos": {"model": "sg13_lv_nmos", "sign": 1, "vgs_max": 1.4, "hv": False,
                "ron_l": [0.13, 0.18, 0.25, 0.5],
                "gmid_l": [0.13, 0.18, 0.25, 0.5, 1, 2, 5, 10], "i_square": 100e-9},
    "lv_pmos": {"model": "sg13_lv_pmos", "sign": -1, "vgs_max": 1.4, "hv": False,
                "ron_l": [0.13, 0.18, 0.25, 0.5],
                "gmid_l": [0.13, 0.18, 0.25, 0.5, 1, 2, 5, 10], "i_square": 40e-9},
    "hv_nmos": {"model": "sg13_hv_nmos", "sign": 1, "vgs_max": 3.0, "hv": True,
                "ron_l": [0.45, 0.6, 1.0],
                "gmid_l": [0.45, 0.6, 1, 2], "i_square": 100e-9},
    "hv_pmos": {"model": "sg13_hv_pmos", "sign": -1, "vgs_max": 3.0, "hv": True,
                "ron_l": [0.4, 0.6, 1.0],
                "gmid_l": [0.4, 0.6, 1, 2], "i_square": 40e-9},
}


def points(stop, step):
    return int(round(stop / step)) + 1


def instance(name, drain, gate, source, bulk, model, length):
    return (f"{name} {drain} {gate} {source} {bulk} {model} "
            f"w={WIDTH:g}u l={length:g}u ng={FINGERS}")


def check_grid(name, sweep, stop, step):
    expected = np.linspace(0, stop, points(stop, step))
    if len(sweep) != len(expected) or np.max(np.abs(np.abs(sweep) - expected)) > 1e-6:
        raise SweepError(f"{name}: sweep points do not match the {step * 1e3:g} mV grid")
    return expected


def bias_names(device):
    return ("vgs_v", "vsb_v") if DEVICES[device]["sign"] > 0 else ("vsg_v", "vbs_v")


def width_note():
    return f"W = {WIDTH:g} um as ng = {FINGERS} fingers of {WIDTH / FINGERS:g} um"


# Ron at small VDS

def ron_deck(device, corner):
    d = DEVICES[device]
    sign = d["sign"]
    netlist = [*model_lines(corner, d["hv"]), "vg g 0 dc 0", "vb b 0 dc 0"]
    for k, length in enumerate(d["ron_l"]):
        netlist.append(f"vd{k} d{k} 0 dc {sign * RON_VDS:g}")
        netlist.append(instance(f"x{k}", f"d{k}", "g", "0", "b", d["model"], length))

    currents = " ".join(f"@n.x{k}.n{d['model']}[ids]" for k in range(len(d["ron_l"])))
    control = [f"save {currents}"]
    outputs = {}
    for i, bias in enumerate(BULK_BIAS):
        control += [f"alter vb dc = {-sign * bias:g}",
                    f"dc vg 0 {sign * d['vgs_max']:g} {sign * RON_STEP:g}",
                    f"wrdata ron_bias{i}.txt {currents}"]
        outputs[f"ron_bias{i}.txt"] = points(d["vgs_max"], RON_STEP)
    return Deck(f"ron_{device}_{corner}", f"* Ron of {d['model']} at {corner}",
                netlist, control, outputs)


def ron_table(device, corner, result):
    d = DEVICES[device]
    gate_name, bulk_name = bias_names(device)
    rows = []
    for k, length in enumerate(d["ron_l"]):
        for i, bias in enumerate(BULK_BIAS):
            _, data = result[f"ron_bias{i}.txt"]
            vgs = check_grid(f"ron {device} {corner}", data[:, 0], d["vgs_max"], RON_STEP)
            current = data[:, 1 + k]
            if np.any(current <= 0):
                raise SweepError(f"ron {device} {corner} L={length}: channel current "
                                 "of the wrong sign")
            ron_w = RON_VDS / current * WIDTH
            rows += [(length, bias, v, i_d * 1e6, r) for v, i_d, r in zip(vgs, current, ron_w)]

    columns = [("l_um", "um"), (bulk_name, "V"), (gate_name, "V"), ("id_ua", "uA"),
               ("ron_w_ohm_um", "ohm*um")]
    bulk_text = "bulk at -VSB" if d["sign"] > 0 else "bulk at +VBS"
    notes = [f"{d['model']}, {width_note()}, |VDS| = {RON_VDS * 1e3:g} mV, Ron = |VDS|/|ID|, "
             f"source at 0 V, {bulk_text}", CHANNEL_NOTE]
    return csv_table(f"ron_{device}_{corner}.csv", SCRIPT, [corner], columns, rows, notes)


# gm/ID and threshold

def gmid_deck(device, corner):
    d = DEVICES[device]
    sign = d["sign"]
    vdd = CORNERS[corner]["vdd"]
    inner = "n" + d["model"]
    netlist = [*model_lines(corner, d["hv"]), "vg g 0 dc 0"]
    vectors = []
    for k, length in enumerate(d["gmid_l"]):
        netlist += [f"vs{k} ds{k} 0 dc {sign * vdd / 2:g}",
                    instance(f"xs{k}", f"ds{k}", "g", "0", "0", d["model"], length),
                    f"vl{k} dl{k} 0 dc {sign * LIN_VDS:g}",
                    instance(f"xl{k}", f"dl{k}", "g", "0", "0", d["model"], length)]
        vectors += [f"@n.xs{k}.{inner}[ids]", f"@n.xs{k}.{inner}[gm]",
                    f"@n.xs{k}.{inner}[gds]", f"@n.xl{k}.{inner}[ids]",
                    f"@n.xl{k}.{inner}[gm]"]
    listing = " ".join(vectors)
    control = [f"save {listing}",
               f"dc vg 0 {sign * d['vgs_max']:g} {sign * GMID_STEP:g}",
               f"wrdata gmid.txt {listing}"]
    return Deck(f"gmid_{device}_{corner}", f"* gm/ID of {d['model']} at {corner}",
                netlist, control, {"gmid.txt": points(d["vgs_max"], GMID_STEP)})


def gate_at_current(vgs, current, target, what):
    conducting = current / WIDTH >= DENSITY_FLOOR
    vgs, current = vgs[conducting], current[conducting]
    if np.any(np.diff(current) <= 0):
        raise SweepError(f"{what}: drain current not rising with gate voltage")
    if not current[0] < target < current[-1]:
        raise SweepError(f"{what}: {target:.3g} A lies outside the sweep")
    return float(np.interp(np.log(target), np.log(current), vgs))


def gmid_results(device, corner, result):
    d = DEVICES[device]
    sign = d["sign"]
    what = f"gmid {device} {corner}"
    _, data = result["gmid.txt"]
    vgs = check_grid(what, data[:, 0], d["vgs_max"], GMID_STEP)
    thermal_limit = ELECTRON_CHARGE / (BOLTZMANN * (CORNERS[corner]["temp"] + 273.15))
    rows, thresholds = [], []
    for k, length in enumerate(d["gmid_l"]):
        sat_current, gm, gds, lin_current, lin_gm = (data[:, 1 + 5 * k + j] for j in range(5))
        listed = np.arange(len(vgs)) % GMID_TABLE_EVERY == 0
        conducting = sat_current / WIDTH >= DENSITY_FLOOR
        first = int(np.argmax(conducting))
        if not np.all(conducting[first:]) or not conducting[-1]:
            raise SweepError(f"{what} L={length}: current density does not rise "
                             f"steadily through {DENSITY_FLOOR * 1e12:g} pA/um")
        if np.any(gm[first:] <= 0) or np.any(gds[first:] <= 0):
            raise SweepError(f"{what} L={length}: non-positive gm or gds")
        gm_id = gm / sat_current
        if np.any(gm_id[first:] > thermal_limit):
            raise SweepError(f"{what} L={length}: gm/ID above q/kT")
        for j in np.flatnonzero(listed & conducting):
            rows.append((length, vgs[j], sat_current[j] / WIDTH * 1e6, gm_id[j],
                         gm[j] / gds[j], gm[j] / WIDTH * 1e6, gds[j] / WIDTH * 1e6))

        target = d["i_square"] * WIDTH / length
        cc_lin = gate_at_current(vgs, lin_current, target, f"{what} L={length} linear")
        cc_sat = gate_at_current(vgs, sat_current, target, f"{what} L={length} saturation")
        peak = int(np.argmax(lin_gm))
        if peak in (0, len(vgs) - 1):
            raise SweepError(f"{what} L={length}: gm peak at the sweep edge")
        extrapolated = vgs[peak] - lin_current[peak] / lin_gm[peak] - LIN_VDS / 2
        thresholds.append((device, corner, length, sign * cc_lin, sign * extrapolated,
                           sign * cc_sat))

    gate_name = bias_names(device)[0]
    columns = [("l_um", "um"), (gate_name, "V"), ("id_w_ua_um", "uA/um"),
               ("gm_id_per_v", "1/V"), ("gm_gds", "V/V"), ("gm_w_us_um", "uS/um"),
               ("gds_w_us_um", "uS/um")]
    vdd = CORNERS[corner]["vdd"]
    notes = [f"{d['model']}, {width_note()}, |VDS| = VDD/2 = {vdd / 2:g} V, VSB = 0, "
             "gm and gds from the model operating point", CHANNEL_NOTE,
             f"Rows below ID/W = {DENSITY_FLOOR * 1e12:g} pA/um are left out"]
    table = csv_table(f"gmid_{device}_{corner}.csv", SCRIPT, [corner], columns, rows, notes)
    return table, thresholds


def vth_table(thresholds):
    columns = [("device", "-"), ("corner", "-"), ("l_um", "um"), ("vth_cc_lin_v", "V"),
               ("vth_gm_lin_v", "V"), ("vth_cc_sat_v", "V")]
    notes = [f"{width_note()}, VSB = 0, PMOS values negative. "
             "vth_cc is the gate voltage at ID = 100 nA*W/L (NMOS) or 40 nA*W/L (PMOS)",
             f"lin at |VDS| = {LIN_VDS * 1e3:g} mV, sat at |VDS| = VDD/2. vth_gm is the "
             "linear extrapolation of ID from the peak of gm, less VDS/2"]
    return csv_table("vth_vs_l.csv", SCRIPT, list(CORNERS), columns, thresholds, notes)


# Ron of the bootstrapped switch against input

def vin_deck(corner):
    vdd = CORNERS[corner]["vdd"]
    netlist = [*model_lines(corner), "vin in 0 dc 0"]
    for k, fraction in enumerate(VGS_FRACTIONS):
        netlist += [f"vgs{k} g{k} in dc {fraction * vdd:.6g}",
                    f"vds{k} d{k} in dc {RON_VDS:g}",
                    instance(f"x{k}", f"d{k}", f"g{k}", "in", "0", "sg13_lv_nmos", 0.13)]
    currents = " ".join(f"@n.x{k}.nsg13_lv_nmos[ids]" for k in range(len(VGS_FRACTIONS)))
    control = [f"save {currents}", f"dc vin 0 {vdd:g} {VIN_STEP:g}",
               f"wrdata vin.txt {currents}"]
    return Deck(f"ron_vin_{corner}", f"* Ron of sg13_lv_nmos against input at {corner}",
                netlist, control, {"vin.txt": points(vdd, VIN_STEP)})


def vin_tables(results):
    rows, second = [], []
    for corner in CORNERS:
        vdd = CORNERS[corner]["vdd"]
        _, data = results[f"ron_vin_{corner}"]["vin.txt"]
        vin = check_grid(f"ron_vin {corner}", data[:, 0], vdd, VIN_STEP)
        steps = vin / VIN_TABLE_STEP
        listed = np.isclose(steps, np.round(steps), rtol=0, atol=1e-6) | np.isclose(vin, vdd)
        low, high = D2_SPAN[corner]
        picks = [int(np.argmin(np.abs(vin - v))) for v in (low, (low + high) / 2, high)]
        if max(abs(vin[p] - v) for p, v in zip(picks, (low, (low + high) / 2, high))) > 1e-6:
            raise SweepError(f"ron_vin {corner}: second-difference points off the grid")

        for k, fraction in enumerate(VGS_FRACTIONS):
            current = data[:, 1 + k]
            if np.any(current <= 0):
                raise SweepError(f"ron_vin {corner}: channel current of the wrong sign")
            ron = RON_VDS / current
            for v, r in zip(vin[listed], ron[listed]):
                rows.append((corner, vdd, fraction, fraction * vdd, v, r, r * WIDTH))
            r_low, r_mid, r_high = ron[picks]
            d2 = r_high + r_low - 2 * r_mid
            second.append((corner, vdd, fraction, fraction * vdd, *vin[picks],
                           r_low, r_mid, r_high, d2, d2 / r_mid * 100))

    notes = [f"sg13_lv_nmos, L = 0.13 um, {width_note()}, "
             f"source at Vin, drain at Vin + {RON_VDS * 1e3:g} mV, gate at Vin + VGS, bulk at 0 V",
             CHANNEL_NOTE]
    columns = [("corner", "-"), ("vdd_v", "V"), ("vgs_vdd", "VDD"), ("vgs_v", "V"),
               ("vin_v", "V"), ("ron_ohm", "ohm"), ("ron_w_ohm_um", "ohm*um")]
    table = csv_table("ron_vs_vin.csv", SCRIPT, list(CORNERS), columns, rows, notes)

    columns = [("corner", "-"), ("vdd_v", "V"), ("vgs_vdd", "VDD"), ("vgs_v", "V"),
               ("vin_low_v", "V"), ("vin_mid_v", "V"), ("vin_high_v", "V"),
               ("ron_low_ohm", "ohm"), ("ron_mid_ohm", "ohm"), ("ron_high_ohm", "ohm"),
               ("d2_ohm", "ohm"), ("d2_rel_pct", "% of ron_mid")]
    notes = [notes[0], CHANNEL_NOTE, "d2 = Ron(high) + Ron(low) - 2 Ron(mid) at W = 10 um"]
    d2_table = csv_table("ron_vs_vin_d2.csv", SCRIPT, list(CORNERS), columns, second, notes)
    return [table, d2_table]


def sweep(build):
    decks = []
    for corner in CORNERS:
        for device in DEVICES:
            decks += [ron_deck(device, corner), gmid_deck(device, corner)]
        decks.append(vin_deck(corner))
    results = run_decks(decks, build)

    tables, thresholds = [], []
    for corner in CORNERS:
        for device in DEVICES:
            tables.append(ron_table(device, corner, results[f"ron_{device}_{corner}"]))
            table, rows = gmid_results(device, corner, results[f"gmid_{device}_{corner}"])
            tables.append(table)
            thresholds += rows
    tables.append(vth_table(thresholds))
    tables += vin_tables(results)
    return tables


if __name__ == "__main__":
    main_wrapper(SCRIPT, sweep, "mos")
