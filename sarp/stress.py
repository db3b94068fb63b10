"""Terminal-voltage stress of every MOS device in a flattened netlist."""

import re
from dataclasses import dataclass

import numpy as np

from sarp import MeasurementError, checks

MOS_RATINGS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}

# Every other subcircuit of the SG13G2 ngspice models, skipped when instantiated
OTHER_KIT_CELLS = frozenset({
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub",
    "diodevdd_2kv", "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna",
    "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l",
    "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_svaricap",
})

GROUND = frozenset({"0", "gnd"})
PAIRS = ("vgs", "vgd", "vds")


@dataclass(frozen=True)
class Device:
    """One kit MOS device with hierarchical ngspice names."""

    name: str
    model: str
    d: str
    g: str
    s: str
    b: str

    @property
    def rating(self):
        return MOS_RATINGS[self.model]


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


@dataclass
class _Subcircuit:
    name: str
    ports: list
    cards: list


def flatten(netlist_text, top_instances=None, title=True):
    """Kit MOS devices of a netlist, expanded through every subcircuit level."""
    texts = [netlist_text] if isinstance(netlist_text, str) else list(netlist_text)
    if not texts:
        raise MeasurementError("no netlist text given")

    cards = []
    for number, text in enumerate(texts):
        cards.extend(_cards(text, f"text {number + 1}", title and number == 0))
    subcircuits, top, global_nets = _collect(cards)

    if top_instances is not None:
        chosen = {name.lower() for name in top_instances}
        present = {tokens[0] for where, tokens in top if tokens[0][0] == "x"}
        missing = sorted(chosen - present)
        if missing:
            raise MeasurementError(f"no top-level instance {missing[0]}")
        top = [(where, tokens) for where, tokens in top if tokens[0] in chosen]

    devices = []
    _expand(top, "", {}, subcircuits, global_nets, devices, ())
    if not devices:
        raise MeasurementError("netlist holds no kit MOS device")
    return devices


def nodes(devices):
    """Non-ground drain, gate and source nodes of the devices, in first-use order."""
    found = {}
    for device in devices:
        for node in (device.d, device.g, device.s):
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

    waves = {}
    for key, wave in voltages.items():
        name = "".join(str(key).split()).lower()
        bracketed = re.fullmatch(r"v\((.+)\)", name)
        waves[bracketed.group(1) if bracketed else name] = wave
    if "time" not in waves:
        raise MeasurementError("voltages hold no time vector")
    time = checks.time_base(waves["time"])

    checked = {}

    def node_wave(device, node):
        if node in GROUND:
            return np.zeros(time.size)
        if node not in checked:
            if node not in waves:
                raise MeasurementError(f"no waveform for node {node} of {device.name}")
            checked[node] = checks.matching(time, waves[node], f"v({node})")
        return checked[node]

    table = []
    for device in devices:
        drain, gate, source = (node_wave(device, node) for node in (device.d, device.g, device.s))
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


def _expand(cards, prefix, ports, subcircuits, global_nets, devices, stack):
    def net(name):
        if name in GROUND:
            return "0"
        if name in global_nets:
            return name
        return ports.get(name, prefix + name)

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

        if cell in MOS_RATINGS:
            if len(connections) != 4:
                raise MeasurementError(f"{where}: {name} has {len(connections)} nodes, {cell} needs d g s b")
            devices.append(Device(name, cell, *connections))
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
                    subcircuits, global_nets, devices, stack + (cell,))
        else:
            raise MeasurementError(f"{where}: {name} instantiates {cell}, which is neither defined nor a kit cell")
