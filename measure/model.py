import math
import re

import numpy as np

from measure import MeasureError
from measure.spice import logical_lines
from measure.tone import fit_tones

FREQUENCY = 1.4e9  # Hz
SOURCE_RESISTANCE = 50.0  # ohm
OP_PARAMETERS = ("gm", "gds", "gmbs", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs")
BULK_PARAMETERS = ("capbd", "capbs", "cgb", "cgbo")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
SLOPE_RANGE = (2.7, 3.3)  # dB of third-order product for each dB of input


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# NETLIST
def read_subcircuits(text):
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = {"ports": [word for word in words[2:] if "=" not in word],
                           "defaults": parameters(words[2:]), "elements": []}
        elif words[0].lower() == ".ends":
            name = None
        elif name:
            cells[name]["elements"].append(words)
    return cells


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = value
    return values


def subcircuit(cells, name):
    if name not in cells:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return cells[name]


def instance(cell, kind):
    # The one instance of a subcircuit type in a cell, as its name and its nets.
    found = []
    for words in cell["elements"]:
        nodes = [word for word in words if "=" not in word]
        if words[0].upper().startswith("X") and nodes[-1].lower() == kind.lower():
            found.append((words[0], nodes[1:-1]))
    if len(found) != 1:
        raise MeasureError(f"found {len(found)} instances of {kind}, not one")
    return found[0]


def levels(cells):
    # Instance paths below cueban_analog_board, in ngspice's lower case.
    board = subcircuit(cells, "cueban_analog_board")
    analog = subcircuit(cells, "cueban_analog")
    chip, _ = instance(board, "cueban_analog")
    mount, _ = instance(board, "cueban_mount")
    core, _ = instance(analog, "cueban_core")
    attenuator, _ = instance(analog, "cueban_attenuator")
    load = coil_instances(subcircuit(cells, "cueban_mount"))["load"][0]
    return {name: ".".join(path).lower() for name, path in
            (("chip", (chip,)), ("core", (chip, core)), ("attenuator", (chip, attenuator)), ("load", (mount, load)))}


def fets(cell):
    for words in cell["elements"]:
        if words[0].upper().startswith("X") and len(words) >= 6 and "fet" in words[5]:
            yield words


def core_fingers(core):
    # Extraction splits each transistor into its fingers, and names the inner nets in lower case. The
    # cascode is found by its channel alone, because its gate is on VDD or on a net of its own.
    inputs, cascodes = [], []
    for words in fets(core):
        drain, gate, source = (net.lower() for net in words[1:4])
        channel = {drain, source}
        if gate == "g" and channel == {"x", "s"}:
            inputs.append(words[0])
        elif channel == {"x", "d"} and gate not in channel:
            cascodes.append(words[0])
    if not inputs or not cascodes:
        raise MeasureError(f"found {len(inputs)} input and {len(cascodes)} cascode fingers in cueban_core")
    return inputs, cascodes


def cascode_gate(core):
    _, cascodes = core_fingers(core)
    gates = {words[2].lower() for words in fets(core) if words[0] in cascodes}
    if len(gates) != 1:
        raise MeasureError(f"the cascode's fingers have their gates on {', '.join(sorted(gates))}, not one net")
    return gates.pop()


def well_net(core):
    # M1's bulk, the isolated p-well that carries its forward body bias.
    inputs, _ = core_fingers(core)
    bulks = {words[4].lower() for words in fets(core) if words[0] in inputs}
    if len(bulks) != 1:
        raise MeasureError(f"the input fingers have their bulk on {', '.join(sorted(bulks))}, not one net")
    return bulks.pop()


def bulk_devices(core):
    # M1, M2 and every other transistor with a terminal on M1's well: the dummies beside M1, the gate-bias
    # replica and the well's own switch.
    inputs, cascodes = core_fingers(core)
    well = well_net(core)
    return [words for words in fets(core)
            if words[0] in inputs + cascodes or well in (net.lower() for net in words[1:5])]


def well_diodes(analog, core):
    # The junctions of M1's well that cueban_analog carries beside the core, as names and core nets.
    _, nets = instance(analog, "cueban_core")
    if len(nets) != len(core["ports"]):
        raise MeasureError(f"cueban_core has {len(core['ports'])} ports and its instance {len(nets)} nets")
    inside = {net.lower(): port.lower() for net, port in zip(nets, core["ports"])}
    well = well_net(core)
    found = []
    for words in analog["elements"]:
        if not words[0].upper().startswith("D") or len(words) < 4:
            continue
        ends = [inside.get(net.lower()) for net in words[1:3]]
        if well not in ends:
            continue
        if None in ends:
            raise MeasureError(f"cueban_analog's {words[0]} joins the well to {words[1 + ends.index(None)]}, "
                               "which is no port of the core")
        found.append((words[0], frozenset(ends)))
    return found


def bypass_fingers(attenuator):
    # The fingers whose channel joins RFIN to RFA, the high-gain path through the attenuator.
    fingers = [words[0] for words in fets(attenuator) if {words[1].lower(), words[3].lower()} == {"rfin", "rfa"}]
    if not fingers:
        raise MeasureError("found no bypass switch between RFIN and RFA in cueban_attenuator")
    return fingers


def wiring(core):
    caps = {}
    for words in core["elements"]:
        if words[0].upper().startswith("C") and len(words) >= 4:
            pair = frozenset(net.lower() for net in words[1:3])
            caps[pair] = caps.get(pair, 0.0) + spice_number(words[3])
    return caps


def mim_units(core):
    units = {}
    for words in core["elements"]:
        if len(words) >= 4 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            values = parameters(words[4:])
            pair = frozenset(net.lower() for net in words[1:3])
            units.setdefault(pair, []).append((spice_number(values["w"]), spice_number(values["l"])))
    return units


def resistor_names(core, start, end):
    # The instance names of the res_high_po segments between two nets.
    return [name for name, _ in resistor_segments(core, start, end)]


def resistor_chain(core, start, end):
    # The res_high_po segments between two nets, in order.
    return [segment for _, segment in resistor_segments(core, start, end)]


def resistor_segments(core, start, end):
    segments = {}
    for words in core["elements"]:
        if len(words) >= 5 and words[4].startswith("sky130_fd_pr__res_high_po"):
            segments.setdefault(words[1].lower(), []).append((words[2].lower(), words[0], words[4], parameters(words[5:])))
            segments.setdefault(words[2].lower(), []).append((words[1].lower(), words[0], words[4], parameters(words[5:])))
    chain, previous, net = [], None, start.lower()
    while net != end.lower():
        onward = [segment for segment in segments.get(net, []) if segment[0] != previous]
        if len(onward) != 1:
            raise MeasureError(f"the resistor from {start} to {end} does not run as one chain at net {net}")
        previous, (net, name, model, values) = net, onward[0]
        chain.append((name, (model, spice_number(values["l"]))))
    return chain


COIL_ENDS = {"gate": ("lga", "gr"), "source": ("s", "vss"), "load": ("vdd", "d")}
PINS = ("rfin", "lga", "g", "s", "d", "rfout")
CHIP_GROUND = "vssc"
BOARD_GROUND = "vss"


def coil_instances(mount):
    found = {}
    for words in mount["elements"]:
        if len(words) >= 4 and words[3] == "cueban_coil":
            found[frozenset(net.lower() for net in words[1:3])] = words
    named = {}
    for name, ends in COIL_ENDS.items():
        if frozenset(ends) not in found:
            raise MeasureError(f"cueban_mount has no coil between {' and '.join(sorted(ends))}")
        named[name] = found[frozenset(ends)]
    return named


def coils(mount, coil):
    defaults = {key: spice_number(value) for key, value in coil["defaults"].items()}
    named = {}
    for name, words in coil_instances(mount).items():
        values = dict(defaults)
        values.update({key: spice_number(value) for key, value in parameters(words[4:]).items()})
        named[name] = (values["l"], 2 * math.pi * values["f0"] * values["l"] / values["q"])
    return named


def coil_loss(coil):
    # The coil's series resistor, which carries its noise.
    found = [words[0] for words in coil["elements"] if words[0].upper().startswith("R")]
    if len(found) != 1:
        raise MeasureError(f"cueban_coil has {len(found)} resistors, not one")
    return found[0]


def gate_resistance(mount):
    # M1's poly gate, carried between the gate coil and G.
    found = [spice_number(words[3]) for words in mount["elements"]
             if words[0].upper().startswith("R") and len(words) >= 4
             and {words[1].lower(), words[2].lower()} == {"gr", "g"}]
    if len(found) != 1:
        raise MeasureError(f"cueban_mount has {len(found)} resistors between GR and G, not one")
    return found[0]


def bond(package, start, end):
    # The series inductance and resistance of a bond, the chain of L and R elements between two ports.
    links = {}
    for words in package["elements"]:
        if words[0][0].upper() in "LR" and len(words) >= 4:
            a, b = (net.lower() for net in words[1:3])
            links.setdefault(a, []).append((b, words))
            links.setdefault(b, []).append((a, words))
    total = {"L": 0.0, "R": 0.0}
    previous, net = None, start.lower()
    while net != end.lower():
        onward = [link for link in links.get(net, []) if link[1] is not previous]
        if len(onward) != 1:
            raise MeasureError(f"cueban_package's bond from {start} to {end} does not run as one chain at net {net}")
        net, previous = onward[0]
        total[previous[0][0].upper()] += spice_number(previous[3])
    return total["L"], total["R"]


def package_ports(mount, package):
    # The mount's net on each of the package's ports.
    _, nets = instance(mount, "cueban_package")
    if len(nets) != len(package["ports"]):
        raise MeasureError(f"cueban_package has {len(package['ports'])} ports and its instance {len(nets)} nets")
    return {port.lower(): net.lower() for port, net in zip(package["ports"], nets)}


def ground_bond(mount, package):
    # The bond from the board's ground to the chip's.
    inside = {net: port for port, net in package_ports(mount, package).items()}
    missing = [net for net in (BOARD_GROUND, CHIP_GROUND) if net not in inside]
    if missing:
        raise MeasureError(f"cueban_package has no port on {missing[0]}")
    return bond(package, inside[BOARD_GROUND], inside[CHIP_GROUND])


def package_pads(mount, package):
    # Each pin's pad capacitance to the chip's ground, named by the mount's nets.
    outside = package_ports(mount, package)
    pads = {}
    for words in package["elements"]:
        if not words[0].upper().startswith("C"):
            continue
        ends = [outside.get(net.lower()) for net in words[1:3]]
        if None in ends:
            raise MeasureError(f"cueban_package's {words[0]} sits on {words[1 + ends.index(None)]}, "
                               "which is not one of its ports")
        if ends.count(CHIP_GROUND) != 1:
            raise MeasureError(f"cueban_package's {words[0]} joins {ends[0]} and {ends[1]}, not a pin and {CHIP_GROUND}")
        pin = ends[1 - ends.index(CHIP_GROUND)]
        if pin not in PINS:
            raise MeasureError(f"cueban_package's {words[0]} sits on {pin}, where the model has no pad")
        pads[pin] = pads.get(pin, 0.0) + spice_number(words[3])
    missing = [pin for pin in PINS if pin not in pads]
    if missing:
        raise MeasureError(f"cueban_package has no pad at {', '.join(missing)}")
    return pads


# OPERATING POINT
def read_printed(log, names):
    # ngspice prints 'name = value' for each vector of a print command.
    values = {}
    for line in log.splitlines():
        if " = " in line:
            name, _, value = line.partition(" = ")
            try:
                values[name.strip().lower()] = float(value.split()[0])
            except (ValueError, IndexError):
                continue
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise MeasureError(f"the run printed no {missing[0]} ({len(missing)} missing)")
    return {name: values[name.lower()] for name in names}


def device_vector(path, parameter):
    return f"@{path}[{parameter}]"


def device_path(level, words):
    return f"m.xdut.{level}.{words[0].lower()}.m{words[5].lower()}"


def junctions(devices, values, level):
    # Each transistor's drain and source junctions and its gate-to-bulk capacitance, as capacitances
    # between its own nets, so that each lands on the node of the model that its nets belong to.
    caps = {}
    for words in devices:
        drain, gate, source, bulk = (net.lower() for net in words[1:5])
        path = device_path(level, words)
        parts = ((drain, values[device_vector(path, "capbd")]), (source, values[device_vector(path, "capbs")]),
                 (gate, -values[device_vector(path, "cgb")] + values[device_vector(path, "cgbo")]))
        for net, value in parts:
            if net != bulk:
                pair = frozenset((net, bulk))
                caps[pair] = caps.get(pair, 0.0) + value
    return caps


def merged(*groups):
    total = {}
    for group in groups:
        for pair, value in group.items():
            total[pair] = total.get(pair, 0.0) + value
    return total


def summed(values, paths):
    # BSIM4 reports the intrinsic transcapacitances with the sign of -dQg/dV, and the overlaps apart.
    total = {parameter: sum(values[device_vector(path, parameter)] for path in paths) for parameter in OP_PARAMETERS}
    return {
        "gm": total["gm"], "gds": total["gds"], "gmb": total["gmbs"],
        "cgs": -total["cgs"] + total["cgso"], "cgd": -total["cgd"] + total["cgdo"],
    }


# MODEL PARAMETERS
def core_parts(core):
    # The MIM capacitors and resistor chains of the core that are measured alone, by the nets they join. A
    # cascode gate on VDD has no feed resistor or capacitor of its own.
    gate = cascode_gate(core)
    capacitors = {"cex": ("g", "s"), "cdc": ("lga", "rfin"), "cout": ("d", "rfout")}
    chains = {"rbias": ("igb", "g"), "rsh": ("d", "vdd")}
    if gate != "vdd":
        capacitors["ccas"] = (gate, "s")
        chains["rcas"] = (gate, "vdd")
    return capacitors, chains


def model_parameters(input_device, cascode, caps, capacitors, resistors, coil, series, pads, bond, cascode_gate="vdd",
                     well="vwell"):
    # series holds the resistances in the input loop that no block of the core sees: the bypass switch's
    # channel and M1's gate. caps holds the wiring and the transistors' junctions by the nets they join,
    # capacitors and resistors the core's parts measured alone, pads and bond the package's. Every net of the
    # core without a node of its own in the model counts as the chip's ground.
    grounds = tuple(net for net in ("vss", "vdd", "igb", "xr") if net != cascode_gate)

    def wire(a, *others):
        return sum(caps.get(frozenset((a, b)), 0.0) for b in dict.fromkeys(others) if b != a)

    well_rest = sum(value for pair, value in caps.items() if well in pair and len(pair) == 2
                    and not pair & {"g", "s", "x"})
    lg, rlg = coil["gate"]
    ls, rls = coil["source"]
    ld, rld = coil["load"]

    return {
        # input network
        "cpin": pads["rfin"] + wire("rfin", "s", "g", cascode_gate, *grounds),
        "cdc": capacitors["cdc"] + wire("lga", "rfin"),
        "cplga": pads["lga"] + wire("lga", "s", cascode_gate, *grounds),
        "rin": rlg + sum(series),
        "lin": lg,
        "cpg": wire("g", cascode_gate, *grounds) + pads["g"],
        "rbias": resistors["rbias"],

        # input device
        "cgs": input_device["cgs"] + capacitors["cex"] + wire("g", "s"),
        "cgd": input_device["cgd"] + wire("g", "x"),
        "g1": input_device["gm"],
        "gmb1": input_device["gmb"],
        "gds1": input_device["gds"],
        "cs": pads["s"] + wire("s", *grounds),
        "cxs": wire("x", "s"),
        "ls": ls,
        "rls": rls,

        # input device's well
        "cwg": wire(well, "g"),
        "cws": wire(well, "s"),
        "cwx": wire(well, "x"),
        "cw": well_rest,

        # cascode, whose gate is held by its own feed or sits on VDD
        "gm2": cascode["gm"],
        "gmb2": cascode["gmb"],
        "gds2": cascode["gds"],
        "cx": wire("x", *grounds),
        "cgs2": cascode["cgs"] + wire("x", cascode_gate),
        "cgd2": cascode["cgd"] + wire("d", cascode_gate),
        "ccas": capacitors.get("ccas", 0.0) + wire("s", cascode_gate),
        "rcas": resistors.get("rcas", 0.0),
        "ccg": wire(cascode_gate, *grounds),

        # output network
        "cdx": wire("d", "x"),
        "cd": wire("d", "s", *grounds) + pads["d"],
        "ld": ld,
        "rld": rld,
        "rsh": resistors["rsh"],
        "cout": capacitors["cout"] + wire("d", "rfout"),
        "cpout": pads["rfout"] + wire("rfout", "x", "s", cascode_gate, *grounds),

        # package
        "lgnd": bond[0],
        "rgnd": bond[1],
    }


def cubic_term(amplitudes, outputs, g1, transfer):
    # For i = g1 v + g3 v^3 the fundamental grows as g1 v (1 + 3/4 (g3 / g1) v^2), so the gain against the
    # smallest tone falls as 1 + kappa A^2 with kappa = 3/4 (g3 / g1) transfer^2. transfer is v for 1 V of
    # open-circuit source.
    amplitudes = np.asarray(amplitudes, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if amplitudes.size < 3 or np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("the amplitude sweep needs three or more rising amplitudes")
    if np.any(outputs <= 0):
        raise MeasureError("a tone of the amplitude sweep gave no output")
    gains = outputs / amplitudes
    change = gains[1:] / gains[0] - 1
    squares = amplitudes[1:] ** 2 - amplitudes[0] ** 2
    kappa = float(np.dot(squares, change) / np.dot(squares, squares))
    return 4 / 3 * kappa * g1 / transfer ** 2


def noise_sources(contributions, inoise, onoise, output_devices, transimpedance):
    # ngspice gives each device's output noise in V/rtHz. Channel noise and the load coil's loss enter at the
    # drain and become the output current; all else enters ahead of the gate and becomes the input voltage.
    total = sum(value ** 2 for value in contributions.values())
    if not math.isclose(total, onoise ** 2, rel_tol=0.02):
        raise MeasureError(f"the devices' noise adds to {math.sqrt(total):.4g} V/rtHz, not the run's {onoise:.4g}")
    missing = [name for name in output_devices if name not in contributions]
    if missing:
        raise MeasureError(f"the noise run has no contribution of {missing[0]}")
    at_drain = sum(contributions[name] ** 2 for name in output_devices)
    ahead = total - at_drain
    gain = onoise / inoise
    return {"noise_in": ahead / gain ** 2, "noise_out": at_drain / abs(transimpedance) ** 2}


# TWO TONES
def available_dbm(amplitude):
    # Open-circuit amplitude of a 50 ohm source, as the power it delivers into a match.
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def output_dbm(amplitude):
    # Power of a tone of this peak amplitude in the 50 ohm load.
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_RESISTANCE) / 1e-3)


def two_tone_products(time, signal, low, high):
    tones = {"low": low, "high": high, "im3_low": 2 * low - high, "im3_high": 2 * high - low}
    others = [high - low, 2 * low, 2 * high, low + high, 3 * low, 3 * high, 2 * low + high, 2 * high + low]
    amplitudes = fit_tones(time, signal, list(tones.values()) + others)
    return {name: amplitudes[index] for index, name in enumerate(tones)}


def iip3_dbm(amplitude, products):
    # Both tones carry the same available power. IIP3 = Pin + (fundamental - third-order product) / 2, in dB,
    # taken on the side that gives the lower figure.
    power = available_dbm(amplitude)
    sides = []
    for tone, product in (("low", "im3_low"), ("high", "im3_high")):
        if products[product] <= 0 or products[tone] <= 0:
            raise MeasureError(f"the two-tone run has no {product.replace('_', ' ')}")
        sides.append(power + 10 * math.log10(products[tone] / products[product]))
    return min(sides)


def im3_slope(low_amplitude, low_products, high_amplitude, high_products):
    rise = 20 * math.log10(high_amplitude / low_amplitude)
    products = [20 * math.log10(high_products[name] / low_products[name]) for name in ("im3_low", "im3_high")]
    slope = min(products) / rise
    if not SLOPE_RANGE[0] <= slope <= SLOPE_RANGE[1]:
        raise MeasureError(f"the third-order products rise {slope:.3g} dB for each dB of input, so the tones are "
                           "too large or the run is too coarse")
    return slope
