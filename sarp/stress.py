"""Terminal-voltage stress and junction bias of every kit device in a flattened netlist."""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from sarp import MeasurementError, checks

MOS_RATINGS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}

WELL_CELL = "ddnwpsub"

# Every other subcircuit of the SG13G2 ngspice models, skipped when instantiated
OTHER_KIT_CELLS = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
})

GROUND = frozenset({"0", "gnd"})
PAIRS = ("vgs", "vgd", "vds")
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass(frozen=True)
class Device:
    """One kit MOS device with hierarchical ngspice names."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: str | None = None
    l: str | None = None

    @property
    def rating(self):
        return MOS_RATINGS[self.model]


@dataclass(frozen=True)
class Well:
    """One ddnwpsub cell, an n-well on the p-substrate."""

    name: str
    model: str
    nwell: str
    substrate: str


@dataclass(frozen=True)
class Junction:
    """One pn junction of a device, forward biased while v(anode) is above v(cathode)."""

    name: str
    terminal: str
    anode: str
    cathode: str


@dataclass(frozen=True)
class DeviceStress:
    """Largest terminal voltages of one device over the record."""

    device: Device
    limit: float
    vgs: float
    vgd: float
    vds: float
    pair: str
    time: float

    @property
    def largest(self):
        return getattr(self, self.pair)

    @property
    def margin_mv(self):
        return 1e3 * (self.limit - self.largest)


@dataclass(frozen=True)
class StressResult:
    """Least margins of the lv and hv devices and the table behind them."""

    table: tuple
    lv: DeviceStress | None
    hv: DeviceStress | None

    @property
    def lv_margin_mv(self):
        return _least(self.lv, "lv")

    @property
    def hv_margin_mv(self):
        return _least(self.hv, "hv")


def _least(entry, rating):
    if entry is None:
        raise MeasurementError(f"netlist holds no {rating} device")
    return entry.margin_mv


@dataclass(frozen=True)
class JunctionBias:
    """Largest forward bias of one junction over the record."""

    junction: Junction
    forward: float
    time: float


@dataclass(frozen=True)
class JunctionResult:
    """Most forward-biased junction and the table behind it."""

    table: tuple
    worst: JunctionBias

    @property
    def forward_mv(self):
        return 1e3 * self.worst.forward


@dataclass
class _Subcircuit:
    name: str
    ports: list
    cards: list


def flatten(netlist_text, top_instances=None, title=True, names=None):
    """Kit MOS devices of a netlist, expanded through every subcircuit level.

    names maps a subcircuit to {device: (new name, source and drain swapped)} for the devices it holds
    directly, as schematic_names gives it.
    """
    devices = [part for part in _parts(netlist_text, top_instances, title, names) if isinstance(part, Device)]
    if not devices:
        raise MeasurementError("netlist holds no kit MOS device")
    return devices


def junctions(netlist_text, top_instances=None, title=True, names=None):
    """Source, drain and n-well junctions of the kit devices and ddnwpsub cells, expanded as flatten does."""
    found = []
    for part in _parts(netlist_text, top_instances, title, names):
        if isinstance(part, Well):
            found.append(Junction(part.name, "well", part.substrate, part.nwell))
        elif part.model.endswith("pmos"):
            found += [Junction(part.name, "s", part.s, part.b), Junction(part.name, "d", part.d, part.b),
                      Junction(part.name, "well", "0", part.b)]
        else:
            found += [Junction(part.name, "s", part.b, part.s), Junction(part.name, "d", part.b, part.d)]
    if not found:
        raise MeasurementError("netlist holds no kit MOS device or ddnwpsub cell")
    return found


def _parts(netlist_text, top_instances, title, names):
    cards = _texts_cards(netlist_text, title)
    subcircuits, top, global_nets = _collect(cards)

    if top_instances is not None:
        chosen = {name.lower() for name in top_instances}
        present = {tokens[0] for where, tokens in top if tokens[0][0] == "x"}
        missing = sorted(chosen - present)
        if missing:
            raise MeasurementError(f"no top-level instance {missing[0]}")
        top = [(where, tokens) for where, tokens in top if tokens[0] in chosen]

    parts = []
    _expand(top, "", {}, subcircuits, global_nets, names or {}, parts, ())
    return parts


def _texts_cards(netlist_text, title):
    texts = [netlist_text] if isinstance(netlist_text, str) else list(netlist_text)
    if not texts:
        raise MeasurementError("no netlist text given")
    cards = []
    for number, text in enumerate(texts):
        cards.extend(_cards(text, f"text {number + 1}", title and number == 0))
    return cards


def read_cells(path):
    """A cell netlist file and the files it includes, as texts."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"can't read {path}: {error.strerror}") from None
    texts = [text]
    for name in re.findall(r"^[ \t]*\.include[ \t]+['\"]?([^'\"\s]+)", text, re.MULTILINE | re.IGNORECASE):
        texts += read_cells(path.parent / name)
    return texts


def schematic_names(netlist_text, schematic_text, cell, title=True):
    """Schematic names of the devices of an extracted cell, in the form flatten takes.

    The fingers that the netlist's cell holds directly are grouped by model, gate, bulk, l and their
    source and drain in either order. A group takes the name of the one schematic device with the same
    terminals whose w is the group's summed w within 1 %. ddnwpsub cells match on their two nets.
    """
    drawn = []
    for part in _cell_parts(schematic_text, cell, False):
        if isinstance(part, Well):
            drawn.append(replace(part, nwell=_flat(part.nwell), substrate=_flat(part.substrate)))
        else:
            drawn.append(replace(part, d=_flat(part.d), g=_flat(part.g), s=_flat(part.s), b=_flat(part.b)))
    known = {part.name for part in drawn}

    groups = {}
    for part in _cell_parts(netlist_text, cell, title):
        if part.name not in known:
            groups.setdefault(_signature(part), []).append(part)

    names = {}
    for signature, fingers in groups.items():
        candidates = [part for part in drawn if _signature(part) == signature]
        if len(candidates) == 1 and isinstance(candidates[0], Device):
            width = sum(_value(finger.w, f"w of {finger.name}") for finger in fingers)
            drawn_width = _value(candidates[0].w, f"w of {candidates[0].name}")
            if not math.isclose(width, drawn_width, rel_tol=0.01):
                candidates = []

        for finger in fingers:
            if len(candidates) == 1:
                match = candidates[0]
                swapped = isinstance(match, Device) and finger.d != match.d
                names[finger.name] = (match.name, swapped)
            else:
                note = "several schematic matches" if candidates else "no schematic match"
                names[finger.name] = (f"{finger.name} ({note})", False)
    return {cell: names}


def _cell_parts(netlist_text, cell, title):
    subcircuits, _, global_nets = _collect(_texts_cards(netlist_text, title))
    if cell not in subcircuits:
        raise MeasurementError(f"netlist defines no subcircuit {cell}")
    definition = subcircuits[cell]
    parts = []
    _expand(definition.cards, "", {port: port for port in definition.ports}, subcircuits, global_nets, {},
            parts, (cell,))
    return parts


def _flat(net):
    # Extraction keeps the schematic's nets below the cell, with '_' for the hierarchy's '.'
    return net.replace(".", "_")


def _signature(part):
    if isinstance(part, Well):
        return part.model, part.nwell, part.substrate
    length = round(_value(part.l, f"l of {part.name}") * 1e9, 3)
    return part.model, part.g, part.b, frozenset((part.d, part.s)), length


def _value(text, what):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text or "")
    if not match:
        raise MeasurementError(f"{what} is {text!r}, not a number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def nodes(parts):
    """Non-ground nodes that the margins of devices or the bias of junctions read, in first-use order."""
    found = {}
    for part in parts:
        terminals = (part.anode, part.cathode) if isinstance(part, Junction) else (part.d, part.g, part.s)
        for node in terminals:
            if node not in GROUND:
                found.setdefault(node, None)
    return list(found)


def margins(devices, voltages, vdd, lv_margin_over_vdd=0.1, hv_limit=3.3):
    """Largest |VGS|, |VGD|, |VDS| of every device against its rating."""
    devices = list(devices)
    if not devices:
        raise MeasurementError("no devices given")
    vdd = checks.number(vdd, "vdd")
    lv_limit = vdd + checks.number(lv_margin_over_vdd, "lv_margin_over_vdd")
    hv_limit = checks.number(hv_limit, "hv_limit")
    time, node_wave = _waves(voltages)

    table = []
    for device in devices:
        drain, gate, source = (node_wave(node, device.name) for node in (device.d, device.g, device.s))
        stresses = {"vgs": np.abs(gate - source), "vgd": np.abs(gate - drain), "vds": np.abs(drain - source)}
        peaks = {pair: float(stresses[pair].max()) for pair in PAIRS}
        pair = max(PAIRS, key=lambda name: peaks[name])
        limit = lv_limit if device.rating == "lv" else hv_limit
        when = float(time[int(np.argmax(stresses[pair]))])
        table.append(DeviceStress(device, limit, peaks["vgs"], peaks["vgd"], peaks["vds"], pair, when))

    least = {}
    for entry in table:
        rating = entry.device.rating
        if rating not in least or entry.margin_mv < least[rating].margin_mv:
            least[rating] = entry
    return StressResult(tuple(table), least.get("lv"), least.get("hv"))


def forward_bias(junctions, voltages, after=None):
    """Largest v(anode) - v(cathode) of every junction over the record, or over its part after a time,
    and the largest of all."""
    junctions = list(junctions)
    if not junctions:
        raise MeasurementError("no junctions given")
    time, node_wave = _waves(voltages)
    kept = np.ones(time.size, dtype=bool) if after is None else time > checks.number(after, "after")
    if not kept.any():
        raise MeasurementError(f"the record ends at {time[-1]:.4g} s, before {after:.4g} s")

    table = []
    for junction in junctions:
        forward = (node_wave(junction.anode, junction.name) - node_wave(junction.cathode, junction.name))[kept]
        peak = int(np.argmax(forward))
        table.append(JunctionBias(junction, float(forward[peak]), float(time[kept][peak])))
    return JunctionResult(tuple(table), max(table, key=lambda entry: entry.forward))


def _waves(voltages):
    """Time base and a reader of node waveforms, keyed bare or as v(node) in any case."""
    waves = {}
    for key, wave in voltages.items():
        name = "".join(str(key).split()).lower()
        bracketed = re.fullmatch(r"v\((.+)\)", name)
        waves[bracketed.group(1) if bracketed else name] = wave
    if "time" not in waves:
        raise MeasurementError("voltages hold no time vector")
    time = checks.time_base(waves["time"])

    checked = {}

    def node_wave(node, owner):
        if node in GROUND:
            return np.zeros(time.size)
        if node not in checked:
            if node not in waves:
                raise MeasurementError(f"no waveform for node {node} of {owner}")
            checked[node] = checks.matching(time, waves[node], f"v({node})")
        return checked[node]

    return time, node_wave


def _cards(text, label, has_title):
    """Logical lines of one text as (where, tokens), comments and controls removed."""
    lines = text.splitlines()
    joined = []
    for number, line in enumerate(lines, start=1):
        if has_title and number == 1:
            continue
        line = _strip_comment(line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise MeasurementError(f"{label} line {number}: continuation with nothing before it")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([f"{label} line {number}", line])

    cards = []
    in_control = False
    for where, line in joined:
        tokens = _tokens(line.lower(), where)
        keyword = tokens[0]
        if in_control:
            in_control = keyword != ".endc"
            continue
        if keyword == ".control":
            in_control = True
            continue
        if keyword == ".end":
            break
        cards.append((where, tokens))
    if in_control:
        raise MeasurementError(f"{label}: .control without .endc")
    return cards


def _strip_comment(line):
    # '$' only opens a comment after whitespace, as in ngspice
    cut = len(line)
    semicolon = line.find(";")
    if semicolon >= 0:
        cut = semicolon
    dollar = re.search(r"(^|\s)\$", line)
    if dollar:
        cut = min(cut, dollar.start())
    return line[:cut]


def _tokens(line, where):
    tokens, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            quote = None if char == quote else quote
            continue
        if char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise MeasurementError(f"{where}: unbalanced brackets")
        if char.isspace() and depth == 0:
            if current:
                tokens.append(current)
            current = ""
            continue
        current += char
    if quote or depth:
        raise MeasurementError(f"{where}: unbalanced quotes or brackets")
    if current:
        tokens.append(current)

    # Glue "w = 1u" into one token
    merged = []
    for token in tokens:
        if merged and (token.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += token
        else:
            merged.append(token)
    return merged


def _positional(tokens, where):
    """Leading tokens before the parameters; anything positional after them is an error."""
    head = []
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            stray = [rest for rest in tokens[index:] if "=" not in rest and rest != "params:"]
            if stray:
                raise MeasurementError(f"{where}: can't parse {stray[0]!r} among the parameters")
            break
        head.append(token)
    return head


def _collect(cards):
    subcircuits, top, global_nets = {}, [], set()
    current = None
    for where, tokens in cards:
        keyword = tokens[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"{where}: nested .subckt inside {current.name}")
            head = _positional(tokens[1:], where)
            if not head:
                raise MeasurementError(f"{where}: .subckt without a name")
            if head[0] in subcircuits:
                raise MeasurementError(f"{where}: subcircuit {head[0]} is defined twice")
            current = _Subcircuit(head[0], head[1:], [])
            subcircuits[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends without .subckt")
            current = None
        elif keyword == ".global":
            global_nets.update(tokens[1:])
        elif keyword.startswith("."):
            continue
        elif not keyword[0].isalpha():
            raise MeasurementError(f"{where}: can't parse {' '.join(tokens)!r}")
        elif current is not None:
            current.cards.append((where, tokens))
        else:
            top.append((where, tokens))
    if current is not None:
        raise MeasurementError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top, global_nets


def _expand(cards, prefix, ports, subcircuits, global_nets, names, parts, stack):
    def net(name):
        if name in GROUND:
            return "0"
        if name in global_nets:
            return name
        return ports.get(name, prefix + name)

    renamed = names.get(stack[-1], {}) if stack else {}
    for where, tokens in cards:
        letter = tokens[0][0]
        if letter == "m":
            raise MeasurementError(f"{where}: {tokens[0]} is a MOS outside the kit devices, its rating is unknown")
        if letter != "x":
            continue

        head = _positional(tokens, where)
        if len(head) < 2:
            raise MeasurementError(f"{where}: instance {tokens[0]} names no subcircuit")
        name, connections, cell = prefix + head[0], [net(node) for node in head[1:-1]], head[-1]
        local, swapped = renamed.get(head[0], (head[0], False))

        if cell in MOS_RATINGS:
            if len(connections) != 4:
                raise MeasurementError(f"{where}: {name} has {len(connections)} nodes, {cell} needs d g s b")
            if swapped:
                connections[0], connections[2] = connections[2], connections[0]
            sizes = dict(token.split("=", 1) for token in tokens[len(head):] if "=" in token)
            parts.append(Device(prefix + local, cell, *connections, sizes.get("w"), sizes.get("l")))
        elif cell == WELL_CELL:
            if len(connections) != 2:
                raise MeasurementError(f"{where}: {name} has {len(connections)} nodes, {cell} needs nwell sub")
            parts.append(Well(prefix + local, cell, *connections))
        elif cell in OTHER_KIT_CELLS:
            continue
        elif cell in subcircuits:
            if cell in stack:
                raise MeasurementError(f"{where}: subcircuit {cell} instantiates itself")
            definition = subcircuits[cell]
            if len(connections) != len(definition.ports):
                raise MeasurementError(
                    f"{where}: {name} has {len(connections)} nodes, {cell} has {len(definition.ports)} ports")
            _expand(definition.cards, name + ".", dict(zip(definition.ports, connections)),
                    subcircuits, global_nets, names, parts, stack + (cell,))
        else:
            raise MeasurementError(f"{where}: {name} instantiates {cell}, which is neither defined nor a kit cell")
