"""The drawn lines' wiring capacitance and lead inductance on the schematic's nodes (design/line_parasitics.json),
reduced from each line's extraction with its leads; Sizing, section The drawn lines, gives the rules."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from cartis import extract
from cartis.analysis.network import GROUND

LINES = ("gate_line", "central_line", "output_line")
LABELS = {"gate_line": "gate", "central_line": "central", "output_line": "output"}
TABLE = "design/line_parasitics.json"
# the schematic's instance (X dropped, a unit's _N dropped) -> the model's element, and the schematic's net -> node
ELEMENTS = {
    "gate_line": ((r"input_block(?:_\d+)?", "gate.block"), (r"gate_l(\d+)", r"gate.spiral\1"),
                  (r"gate_pad(\d+)", r"gate.pad\1"), (r"term_r1", "gate.r1"), (r"term_l1", "gate.l1"),
                  (r"term_r2", "gate.r2"), (r"term_block(?:_\d+)?", "gate.term_block"), (r"feed", "gate.feed")),
    "central_line": ((r"central_l(\d+)", r"central.spiral\1"), (r"central_pad(\d+)", r"central.pad\1"),
                     (r"r6", "central.r6"), (r"decoupler_c(?:_\d+)?", "central.decoupler_c"),
                     (r"decoupler_r", "central.decoupler_r")),
    "output_line": ((r"out_l(\d+)", r"output.spiral\1"), (r"out_pad(\d+)", r"output.pad\1"),
                    (r"out_rev_r", "output.reverse"), (r"out_rev_block(?:_\d+)?", "output.reverse_block"),
                    (r"choke", "output.choke"), (r"output_block(?:_\d+)?", "output.block")),
}
NODES = {"gate_line": {"vss": GROUND, "vg1": GROUND},
         "central_line": {"vss": GROUND, "decoupler": "decoupler_m"},
         "output_line": {"vss": GROUND, "out_rev_mid": "out_rev_b"}}
# the devices of a line and how many of their nodes are signal pins (the rest is the body or the shield)
PINS = {"cap_cmim": 2, "rppd": 2, "rhigh": 2, "inductor2": 2}
DIGITS = 4
# a refit figure may move this far from the committed one (or FLOOR_FF / FLOOR_PH, whichever is larger)
MOVE = 0.02
FLOOR_FF = 0.5
FLOOR_PH = 2.0


class LineParasiticsError(ValueError):
    pass


def value(text, where):
    """A SPICE number in SI units, read as the extraction reads Magic's."""
    try:
        return extract.value(text)
    except (extract.ExtractionError, ValueError) as error:
        raise LineParasiticsError(f"{where}: {error}") from None


def parameters(fields, where):
    found = {}
    for field in fields:
        if "=" not in field:
            raise LineParasiticsError(f"{where}: {field!r} is no parameter")
        key, text = field.split("=", 1)
        found[key.lower()] = text
    return found


def device_key(model, params, where):
    """What tells two devices of a kind apart: their sizes, to 1 nm."""
    keys = {"cap_cmim": ("w", "l"), "rppd": ("w", "l"), "rhigh": ("w", "l"), "inductor2": ("w", "s", "d", "nr_r")}
    try:
        return (model, *(round(value(params[key], where) * (1 if key == "nr_r" else 1e6), 3) for key in keys[model]))
    except KeyError as error:
        raise LineParasiticsError(f"{where}: {model} without {error.args[0]}") from None


def subcircuit(path, cell):
    """The element lines of CELL's subcircuit in a netlist, and its ports."""
    path = Path(path)
    if not path.is_file():
        raise LineParasiticsError(f"{path}: no such netlist")
    lines, ports, inside = [], None, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
        elif inside and words[0].lower() == ".ends":
            return lines, ports
        elif inside:
            lines.append((f"{path}:{number}", words))
    raise LineParasiticsError(f"{path}: no complete subcircuit {cell}")


def devices(words, where):
    """An X line as (name, pins, model, parameters)."""
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise LineParasiticsError(f"{where}: {' '.join(words)} is no device line")
    model = plain[-1]
    if model not in PINS:
        raise LineParasiticsError(f"{where}: {model} is no device of a line ({', '.join(PINS)})")
    nodes = plain[:-1]
    if len(nodes) < PINS[model]:
        raise LineParasiticsError(f"{where}: {model} with {len(nodes)} nodes")
    params = parameters([word for word in words[1:] if "=" in word], where)
    params.pop("m", None)
    return words[0], tuple(nodes[:PINS[model]]), model, params


def read_schematic(path, cell):
    """Each device of the schematic as (instance, pins, key)."""
    lines, _ = subcircuit(path, cell)
    found = []
    for where, words in lines:
        if not words[0].upper().startswith("X"):
            raise LineParasiticsError(f"{where}: {words[0]} is no device instance")
        name, pins, model, params = devices(words, where)
        found.append((name[1:], pins, device_key(model, params, where)))
    if not found:
        raise LineParasiticsError(f"{path}: {cell} holds no device")
    return found


def read_extracted(path, cell):
    """Devices, lead inductors, Magic's capacitors and the ports of the extraction with leads."""
    lines, ports = subcircuit(path, cell)
    parts = {"devices": [], "leads": [], "capacitors": []}
    for where, words in lines:
        name = words[0]
        if name.upper().startswith("X"):
            name, pins, model, params = devices(words, where)
            parts["devices"].append((name, pins, device_key(model, params, where)))
        elif re.fullmatch(r"Llead\d+", name):
            if len(words) != 4:
                raise LineParasiticsError(f"{where}: {' '.join(words)} is no lead inductor")
            henry = value(words[3], where)
            if henry <= 0:
                raise LineParasiticsError(f"{where}: {name} of {words[3]} is not a positive inductance")
            parts["leads"].append((int(name[5:]), words[1], words[2], henry))
        elif re.fullmatch(r"CL\d+[ab]", name):
            continue
        elif re.fullmatch(r"C\d+", name):
            if len(words) != 4:
                raise LineParasiticsError(f"{where}: {' '.join(words)} is no capacitor")
            farad = value(words[3], where)
            if farad < 0:
                raise LineParasiticsError(f"{where}: {name} of {words[3]} is a negative capacitance")
            parts["capacitors"].append((words[1], words[2], farad))
        else:
            raise LineParasiticsError(f"{where}: {name} is no element of a line's extraction")
    if not parts["devices"]:
        raise LineParasiticsError(f"{path}: {cell} holds no device")
    return parts, ports


def read_nets(path):
    """The net of each lead, by its number (the row of the leads file), with the file checked as the extraction
    checks it."""
    path = Path(path)
    if not path.is_file():
        raise LineParasiticsError(f"{path}: no such leads file")
    try:
        return {lead["number"]: lead["net"] for lead in extract.read_leads(path)}
    except extract.ExtractionError as error:
        raise LineParasiticsError(str(error)) from None


def model_element(cell, instance):
    for pattern, replacement in ELEMENTS[cell]:
        if re.fullmatch(pattern, instance):
            return re.sub(pattern, replacement, instance)
    raise LineParasiticsError(f"{cell}: the model has no element for the instance {instance}")


def model_node(cell, net):
    return NODES[cell].get(net, net)


class Trees:
    """Union of extracted nodes through lead inductors, with the lead inductance on every edge."""

    def __init__(self):
        self.parent, self.edges = {}, {}

    def root(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b, henry):
        if self.root(a) == self.root(b):
            raise LineParasiticsError(f"the leads close a loop at {a} and {b}")
        self.parent[self.root(a)] = self.root(b)
        self.edges.setdefault(a, []).append((b, henry))
        self.edges.setdefault(b, []).append((a, henry))

    def distances(self, start):
        found, todo = {start: 0.0}, [start]
        while todo:
            node = todo.pop()
            for other, henry in self.edges.get(node, ()):
                if other not in found:
                    found[other] = found[node] + henry
                    todo.append(other)
        return found


def nets_of(parts, ports, schematic, nets, trees):
    """The schematic net of every extracted node: from its leads, its port name, or a device's partner."""
    found = {}
    for number, a, b, _ in parts["leads"]:
        if number not in nets:
            raise LineParasiticsError(f"lead {number} has no row in the leads file")
        for node in (a, b):
            root = trees.root(node)
            if found.setdefault(root, nets[number]) != nets[number]:
                raise LineParasiticsError(f"lead {number} ({nets[number]}) joins the net {found[root]} at {node}")
    for port in ports:
        root = trees.root(port)
        if found.setdefault(root, port) != port:
            raise LineParasiticsError(f"the port {port} lies on the leads of {found[root]}")

    def net(node):
        return found.get(trees.root(node))

    # a node without leads takes its net from the schematic device that matches an extracted one
    for _ in range(3):
        for name, pins, key in parts["devices"]:
            known = [net(pin) for pin in pins]
            if None not in known:
                continue
            partners = {tuple(p) for _, p, k in schematic if k == key and all(
                n is None or n in p for n in known)}
            if len(partners) != 1:
                continue
            partner = partners.pop()
            # with neither pin known the orientation is open, so a later device must decide
            if known.count(None) == len(pins) and len(set(partner)) > 1:
                continue
            for index, pin in enumerate(pins):
                if known[index] is None:
                    other = [n for n in partner if n not in known] or [partner[0]]
                    found[trees.root(pin)] = other[0]
    return net


def reduce(cell, extracted, schematic_path, leads_path):
    """The table of one line (see the module's text)."""
    parts, ports = read_extracted(extracted, cell)
    schematic = read_schematic(schematic_path, cell)
    nets = read_nets(leads_path)
    trees = Trees()
    for number, a, b, henry in parts["leads"]:
        trees.join(a, b, henry)
    net = nets_of(parts, ports, schematic, nets, trees)

    # every extracted device matched to a schematic device of the same size on the same nets
    terminals = {}  # (net, model element) -> [extracted nodes]
    unmatched = {index: item for index, item in enumerate(schematic)}
    for name, pins, key in parts["devices"]:
        pin_nets = [net(pin) for pin in pins]
        if None in pin_nets:
            raise LineParasiticsError(f"{extracted}: {name} has a pin on no net of the schematic")
        partner = next((index for index, (_, p, k) in unmatched.items()
                        if k == key and sorted(p) == sorted(pin_nets)), None)
        if partner is None:
            raise LineParasiticsError(f"{extracted}: {name} {key} on {', '.join(pin_nets)} has no schematic partner")
        instance = unmatched.pop(partner)[0]
        element = model_element(cell, instance)
        for pin, pin_net in zip(pins, pin_nets):
            terminals.setdefault((pin_net, element), []).append(pin)
    if unmatched:
        raise LineParasiticsError(f"{extracted}: the schematic's {', '.join(item[0] for item in unmatched.values())}"
                                  f" is not in the extraction")

    # the hub of every net's tree and the lead inductance from it to each terminal
    groups = {}
    for (pin_net, element), pins in terminals.items():
        groups.setdefault(pin_net, {})[element] = pins
    for port in ports:
        groups.setdefault(port, {})["port"] = [port]
    lead_ph, port_ph, hubs = {}, {}, {}
    for pin_net, members in sorted(groups.items()):
        if pin_net == "vss":
            continue
        nodes = sorted({node for pins in members.values() for node in pins})
        if len({trees.root(node) for node in nodes}) > 1:
            raise LineParasiticsError(f"{extracted}: the net {pin_net} lies on more than one tree of leads, "
                                      f"so it is open in the drawing")
        tree = {node for node in trees.parent if trees.root(node) == trees.root(nodes[0])} | set(nodes)

        def score(node):
            reach = trees.distances(node)
            total = sum(sum(reach[pin] for pin in pins) / len(pins) for pins in members.values())
            return (round(total * 1e15), 0 if node in ports else 1, node)

        hub = min(sorted(tree), key=score)
        hubs[pin_net] = hub
        reach = trees.distances(hub)
        for element, pins in members.items():
            henry = sum(reach[pin] for pin in pins) / len(pins)
            if element == "port":
                if henry > 0:
                    port_ph[model_node(cell, pin_net)] = henry
            elif henry > 0:
                lead_ph.setdefault(element, {})[model_node(cell, pin_net)] = henry

    capacitance, coupling = {}, {}
    for a, b, farad in parts["capacitors"]:
        na, nb = net(a), net(b)
        if na is None or nb is None:
            raise LineParasiticsError(f"{extracted}: a capacitor on {a if na is None else b}, which lies on no net "
                                      f"of the schematic")
        ma, mb = model_node(cell, na), model_node(cell, nb)
        if ma == mb:
            continue
        if GROUND in (ma, mb):
            node = mb if ma == GROUND else ma
            capacitance[node] = capacitance.get(node, 0.0) + farad
        else:
            pair = tuple(sorted((ma, mb)))
            coupling[pair] = coupling.get(pair, 0.0) + farad
    return {
        "capacitance_ff": {node: significant(farad * 1e15) for node, farad in sorted(capacitance.items())},
        "coupling_ff": [[a, b, significant(farad * 1e15)] for (a, b), farad in sorted(coupling.items())],
        "lead_ph": {element: {node: significant(henry * 1e12) for node, henry in sorted(by_node.items())}
                    for element, by_node in sorted(lead_ph.items())},
        "port_ph": {node: significant(henry * 1e12) for node, henry in sorted(port_ph.items())},
    }


def significant(number):
    return float(f"{number:.{DIGITS}g}")


def fit(build="build"):
    build = Path(build)
    table = {"about": "generated by python -m cartis.line_parasitics fit from build/pex/leads, build/netlist and "
                      "build/gds/*.leads.csv: each drawn line reduced to its schematic's nodes in the model's names; "
                      "capacitances in fF, inductances in pH"}
    for cell in LINES:
        table[cell] = reduce(cell, build / "pex" / "leads" / f"{cell}.spice", build / "netlist" / f"{cell}.spice",
                             build / "gds" / f"{cell}.leads.csv")
    return table


def text(table):
    return json.dumps(table, indent=1) + "\n"


def figures(table, where="the table"):
    """Every figure of a table as {(line, kind, name...): value}; a missing or garbled entry raises."""
    if not isinstance(table, dict):
        raise LineParasiticsError(f"{where}: not a table of lines")
    unknown = sorted(set(table) - {"about", *LINES})
    if unknown:
        raise LineParasiticsError(f"{where}: {unknown[0]} is no line ({', '.join(LINES)})")
    found = {}

    def number(item, at):
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item) or item < 0:
            raise LineParasiticsError(f"{where}: {'.'.join(at)} = {item!r} is not a figure")
        found[tuple(at)] = float(item)

    for cell in LINES:
        if cell not in table:
            raise LineParasiticsError(f"{where}: {cell} is missing")
        entry = table[cell]
        kinds = ("capacitance_ff", "coupling_ff", "lead_ph", "port_ph")
        if not isinstance(entry, dict) or sorted(entry) != sorted(kinds):
            raise LineParasiticsError(f"{where}: {cell} must hold {', '.join(kinds)} and nothing else")
        for kind in ("capacitance_ff", "lead_ph", "port_ph"):
            if not isinstance(entry[kind], dict):
                raise LineParasiticsError(f"{where}: {cell}.{kind} is not a table")
        if not isinstance(entry["coupling_ff"], list):
            raise LineParasiticsError(f"{where}: {cell}.coupling_ff is not a list")
        for node, item in entry["capacitance_ff"].items():
            number(item, (cell, "capacitance_ff", node))
        for node, item in entry["port_ph"].items():
            number(item, (cell, "port_ph", node))
        for pair in entry["coupling_ff"]:
            if not isinstance(pair, list) or len(pair) != 3:
                raise LineParasiticsError(f"{where}: {cell}.coupling_ff holds {pair!r}, not [node, node, fF]")
            number(pair[2], (cell, "coupling_ff", str(pair[0]), str(pair[1])))
        for element, by_node in entry["lead_ph"].items():
            if not isinstance(by_node, dict):
                raise LineParasiticsError(f"{where}: {cell}.lead_ph.{element} is not a table of nodes")
            for node, item in by_node.items():
                number(item, (cell, "lead_ph", element, node))
    return found


def load(path=TABLE):
    path = Path(path)
    if not path.is_file():
        raise LineParasiticsError(f"{path}: no such table of line parasitics")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LineParasiticsError(f"{path}: not JSON ({error})") from None
    figures(table, str(path))
    return table


def frozen(table):
    """The model's form of a loaded table: (label, ((node, F), ...), ((node, node, F), ...),
    ((element, ((node, H), ...)), ...)) for each line, in SI units."""
    found = []
    for cell in LINES:
        entry = table[cell]
        found.append((LABELS[cell],
                      tuple((node, value * 1e-15) for node, value in sorted(entry["capacitance_ff"].items())),
                      tuple((a, b, value * 1e-15) for a, b, value in entry["coupling_ff"]),
                      tuple((element, tuple((node, value * 1e-12) for node, value in sorted(by_node.items())))
                            for element, by_node in sorted(entry["lead_ph"].items()))))
    return tuple(found)


def compare(committed, refit):
    """Every figure that moved past MOVE (or its floor), or is in one table alone; empty when they agree."""
    old, new = figures(committed, "the committed table"), figures(refit, "the refit")
    moved = []
    for key in sorted(set(old) | set(new)):
        if key not in old or key not in new:
            moved.append(f"{'.'.join(key)} is in the {'refit' if key in new else 'committed table'} alone")
            continue
        floor = FLOOR_PH if key[1] in ("lead_ph", "port_ph") else FLOOR_FF
        if abs(new[key] - old[key]) > max(MOVE * abs(old[key]), floor):
            moved.append(f"{'.'.join(key)} moved from {old[key]:g} to {new[key]:g}")
    return moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cartis.line_parasitics")
    commands = parser.add_subparsers(dest="command", required=True)
    fitting = commands.add_parser("fit", help="reduce the drawn lines and write the table")
    fitting.add_argument("--build", default="build")
    fitting.add_argument("--table", default=TABLE)
    checking = commands.add_parser("check", help="refit and list every figure that moved past 2% of the table")
    checking.add_argument("--build", default="build")
    checking.add_argument("--table", default=TABLE)
    args = parser.parse_args(argv)
    try:
        refit = fit(args.build)
        if args.command == "fit":
            Path(args.table).write_text(text(refit))
            print(f"wrote {args.table}")
            return 0
        moved = compare(load(args.table), refit)
    except LineParasiticsError as error:
        print(f"cartis.line_parasitics: {error}", file=sys.stderr)
        return 1
    for line in moved:
        print(line)
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
