"""The project's extraction of cells that hold inductor2: Magic's wiring with each spiral put back as a model
instance, its shunt capacitance written as plain capacitors at its terminals, and the series inductance of every
drawn lead."""

import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from cartis import inductor

ROOT = Path(__file__).resolve().parents[1]
STRIP = ROOT / "extract" / "strip_inductors.py"
KIT = "ihp-sg13g2"
THICKNESS = {"TopMetal1": inductor.TOPMETAL1_THICKNESS, "TopMetal2": inductor.TOPMETAL2_THICKNESS}
MAGIC_LAYER = {"TopMetal1": "metal6", "TopMetal2": "metal7", "Metal1": "metal1"}
LEAD_COLUMNS = ("net", "layer", "length_um", "width_um", "x1_um", "y1_um", "x2_um", "y2_um")
# drawn length against the distance of the end points, as the layout rounds both to 1 nm
LENGTH_TOLERANCE = 0.005
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(RuntimeError):
    pass


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ExtractionError("PDK_ROOT is not set")
    path = Path(root, KIT, *parts)
    if not path.exists():
        raise ExtractionError(f"the kit has no {path}")
    return path


def tool(name):
    if shutil.which(name) is None:
        raise ExtractionError(f"{name} is not on PATH")
    return name


# leads

def read_leads(path):
    """The rows of a layout's leads file, each checked and given its end points as (x, y) in um."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"the leads file {path} is missing")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in LEAD_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise ExtractionError(f"{path} has no column {', '.join(missing)}")
        rows = list(reader)
    if not rows:
        raise ExtractionError(f"{path} lists no lead")
    leads = []
    for number, row in enumerate(rows, start=1):
        where = f"{path} row {number}"
        if None in row:
            raise ExtractionError(f"{where} has more fields than the {len(reader.fieldnames)} columns")
        if any(row[column] is None for column in LEAD_COLUMNS):
            raise ExtractionError(f"{where} has fewer fields than the {len(reader.fieldnames)} columns")
        if not row["net"].strip():
            raise ExtractionError(f"{where} names no net")
        if row["layer"] not in THICKNESS:
            raise ExtractionError(f"{where}: no thickness for layer {row['layer']!r}")
        values = {}
        for column in LEAD_COLUMNS[2:]:
            try:
                values[column] = float(row[column])
            except ValueError:
                raise ExtractionError(f"{where}: {column} = {row[column]!r} is not a number") from None
            if not math.isfinite(values[column]):
                raise ExtractionError(f"{where}: {column} = {row[column]!r} is not a number")
        for column in ("length_um", "width_um"):
            if values[column] <= 0:
                raise ExtractionError(f"{where}: {column} = {values[column]:g} must be positive")
        dx, dy = abs(values["x2_um"] - values["x1_um"]), abs(values["y2_um"] - values["y1_um"])
        if min(dx, dy) > LENGTH_TOLERANCE:
            raise ExtractionError(f"{where}: the lead runs along neither axis")
        if abs(dx + dy - values["length_um"]) > LENGTH_TOLERANCE:
            raise ExtractionError(f"{where}: its end points are {dx + dy:.3f} um apart, but length_um is "
                                  f"{values['length_um']:.3f}")
        leads.append({"number": number, "net": row["net"], "layer": row["layer"], "length_um": values["length_um"],
                      "width_um": values["width_um"], "start": [values["x1_um"], values["y1_um"]],
                      "end": [values["x2_um"], values["y2_um"]]})
    return leads


def lead_inductance(lead):
    """Partial self inductance (H) of a lead, as a straight bar of its layer's thickness."""
    return inductor.bar_inductance(lead["length_um"] * 1e-6, lead["width_um"] * 1e-6,
                                   THICKNESS[lead["layer"]] * 1e-6)


# layout

def strip(gds, folder, leads):
    """Copy of the layout with every inductor2 replaced by its two pins and every lead cut across, and a table of
    the spirals and the cuts."""
    env = dict(os.environ, KLAYOUT_PATH=str(kit_path("libs.tech", "klayout")), CARTIS_GDS_IN=str(gds),
               CARTIS_GDS_OUT=str(folder / "stripped.gds"), CARTIS_INDUCTORS_OUT=str(folder / "inductors.json"))
    env.pop("CARTIS_LEADS_IN", None)
    if leads:
        (folder / "leads.json").write_text(json.dumps(leads, indent=1))
        env["CARTIS_LEADS_IN"] = str(folder / "leads.json")
    result = subprocess.run([tool("klayout"), "-zz", "-r", str(STRIP)], env=env, capture_output=True, text=True)
    (folder / "strip.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "inductors.json").is_file():
        reason = re.findall(r"ExtractionError: (.*)", result.stdout + result.stderr)
        raise ExtractionError(f"stripping the spirals of {gds} failed"
                              + (f": {reason[-1]}" if reason else "") + f"; see {folder / 'strip.log'}")
    return json.loads((folder / "inductors.json").read_text())


def probes(table):
    """(key, Magic layer, x, y) of every point whose node the netlist needs."""
    found = []
    for spiral in table["inductors"]:
        layer = MAGIC_LAYER["TopMetal2" if int(spiral["nr_r"]) == 1 else "TopMetal1"]
        for side, (x1, y1, x2, y2) in zip("ab", spiral["terminals"]):
            found.append((f"{spiral['name']}.{side}", layer, (x1 + x2) / 2, (y1 + y2) / 2))
        if spiral.get("shield"):
            found.append((f"{spiral['name']}.shield", MAGIC_LAYER["Metal1"], *spiral["shield"]))
    for cut in table.get("leads", []):
        for side, (x, y) in zip("ab", cut["probes"]):
            found.append((f"lead{cut['number']}.{side}", MAGIC_LAYER[cut["layer"]], x, y))
    return found


def magic(cell, table, folder):
    """Extract the stripped copy with Magic and ask it for the node at each probe."""
    points = probes(table)
    lines = []
    for key, layer, x, y in points:
        lines += [f"box {x - 0.05:.4f}um {y - 0.05:.4f}um {x + 0.05:.4f}um {y + 0.05:.4f}um",
                  f"select area {layer}",
                  f"if {{[catch {{set found [getnode]}}]}} {{set found \"\"}}",
                  f"puts \"probe {key} $found\""]
    script = "\n".join([
        "gds read stripped.gds",
        f"load {cell}",
        "port makeall",
        "extract do resistance",
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        "extresist tolerance 10",
        "extresist all",
        "ext2spice extresist on",
        "ext2spice format ngspice",
        "ext2spice cthresh 0",
        "ext2spice subcircuit top on",
        "ext2spice -o magic.spice",
        *lines,
        "quit -noprompt",
    ]) + "\n"
    (folder / "extract.tcl").write_text(script)
    rc = kit_path("libs.tech", "magic", f"{KIT}.magicrc")
    result = subprocess.run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    if result.returncode != 0 or not (folder / "magic.spice").is_file():
        raise ExtractionError(f"Magic failed on {cell}; see {folder / 'magic.log'}")
    answers = {match.group(1): match.group(2).split() for match in re.finditer(r"^probe (\S+)(.*)$", log, re.M)}
    nodes = {}
    for key, layer, x, y in points:
        if key not in answers:
            raise ExtractionError(f"Magic did not answer the probe of {key} in {cell}; see {folder / 'magic.log'}")
        if len(answers[key]) != 1:
            what = "no node" if not answers[key] else f"{len(answers[key])} nodes ({' '.join(answers[key])})"
            raise ExtractionError(f"Magic found {what} on {layer} at {key} ({x:.3f}, {y:.3f}) um in {cell}")
        nodes[key] = answers[key][0]
    return (folder / "magic.spice").read_text(), nodes


# netlist

def body(text, cell):
    """The element lines of Magic's subcircuit, continuation lines joined and end-of-line comments dropped."""
    lines, inside, found = [], False, False
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            if line.split()[1] != cell:
                raise ExtractionError(f"Magic wrote the subcircuit {line.split()[1]}, not {cell}")
            inside = found = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif inside and line.strip() and not line.startswith("*"):
            # a dollar sign after a blank starts a comment; inside a node name it does not
            lines.append(re.sub(r"\s\$.*$", "", line).rstrip())
    if not found:
        raise ExtractionError(f"Magic wrote no subcircuit {cell}")
    return lines


def value(text):
    """A SPICE number such as 0.57f or 1.2e-15, in SI units."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[afpnum])?", text.strip().lower())
    if not match:
        raise ExtractionError(f"unreadable value {text!r} in Magic's netlist")
    return float(match.group(1)) * (1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0))


def element_nodes(line):
    """The nodes of one element line: two for R, L and C, the fields before the model for a device."""
    fields = line.split()
    if fields[0][0].upper() in "RLC":
        return fields[1:3]
    return [field for field in fields[1:] if "=" not in field][:-1]


def length(value):
    """A PCell length such as '3.000u', in um."""
    match = re.fullmatch(r"\s*([0-9.]+)\s*u\s*", str(value))
    if not match:
        raise ExtractionError(f"unreadable PCell length {value!r}")
    return float(match.group(1))


def lumped(leads, table):
    """For each lead that could not be cut, the cut lead of its net that takes its inductance in series: one that
    shares an end point with it, directly or through other such leads, the lowest numbered where there are
    several."""
    by_number = {lead["number"]: lead for lead in leads}
    hosts = {cut["number"]: cut["number"] for cut in table.get("leads", [])}
    waiting = {item["number"]: item for item in table.get("unplaced", [])}
    while waiting:
        settled = {}
        for number in sorted(waiting):
            lead = by_number[number]
            for other in sorted(hosts):
                there = by_number[other]
                if there["net"] == lead["net"] and any(math.dist(end, point) < 0.01
                                                       for end in (lead["start"], lead["end"])
                                                       for point in (there["start"], there["end"])):
                    settled[number] = hosts[other]
                    break
        if not settled:
            number, item = min(waiting.items())
            lead = by_number[number]
            raise ExtractionError(f"lead {number} of {lead['net']} from {lead['start']} to {lead['end']} has no "
                                  f"clean place for its cut ({item['reasons'][0]}) and meets no cut lead of its net")
        hosts.update(settled)
        for number in settled:
            del waiting[number]
    return {number: host for number, host in hosts.items() if number != host}


def netlist(cell, ports, text, nodes, table, leads=(), ground="vss"):
    """The extracted subcircuit, and a summary of what it holds."""
    if ground not in ports:
        raise ExtractionError(f"{cell} has no port {ground}, to which the spirals' capacitance returns")
    elements = body(text, cell)
    known = set()
    for line in elements:
        known.update(element_nodes(line))
    absent = [port for port in ports if port not in known]
    if absent:
        raise ExtractionError(f"Magic's netlist of {cell} has no node {', '.join(absent)} for the port")
    for key, node in nodes.items():
        if node not in known:
            raise ExtractionError(f"the node {node} at {key} is not in Magic's netlist of {cell}")

    # Magic's coupling across a cut is an artefact of the cut, since the metal runs on there
    by_number = {lead["number"]: lead for lead in leads}
    pairs = {}
    for cut in table.get("leads", []):
        a, b = nodes[f"lead{cut['number']}.a"], nodes[f"lead{cut['number']}.b"]
        if a == b:
            raise ExtractionError(f"lead {cut['number']} of {cut['net']}: both faces of its cut are node {a} in "
                                  "Magic, so metal runs around the cut")
        pairs[frozenset((a, b))] = cut
    kept, magic_farads, dropped = [], 0.0, 0.0
    for line in elements:
        if line[0].upper() == "C":
            farads = value(line.split()[3])
            magic_farads += farads
            if frozenset(line.split()[1:3]) in pairs:
                dropped += farads
                continue
        kept.append(line)

    lines = [f"* {cell}: Magic's wiring, each inductor2 put back with cshunt=0 and its shunt capacitance as plain "
             "capacitors, and each lead's series inductance; written by cartis.extract",
             f".subckt {cell} {' '.join(ports)}"]
    lines += kept
    spiral_farads = 0.0
    shielded = []
    for spiral in table["inductors"]:
        name = spiral["name"]
        w, s, d = (length(spiral[key]) for key in ("w", "s", "d"))
        turns = int(spiral["nr_r"])
        half = inductor.drawn_capacitance(spiral["area_um2"], spiral["perimeter_um"]) / 2
        a, b = nodes[f"{name}.a"], nodes[f"{name}.b"]
        if a == b:
            raise ExtractionError(f"both terminals of {name} in {cell} are node {a}")
        under = nodes.get(f"{name}.shield", ground)
        if f"{name}.shield" in nodes:
            shielded.append(name)
        lines.append(f"X{name} {a} {b} {under} inductor2 w={w:g}e-6 s={s:g}e-6 d={d:g}e-6 nr_r={turns} cshunt=0")
        lines.append(f"C{name}a {a} {under} {half:.6g}")
        lines.append(f"C{name}b {b} {under} {half:.6g}")
        spiral_farads += 2 * half
    hosts = lumped(leads, table)
    for number, host in sorted(hosts.items()):
        lines.append(f"* lead {number} lies in wider metal of {by_number[number]['net']}; its inductance is in "
                     f"series with lead {host}")
    henries = 0.0
    joined = {}
    for cut in table.get("leads", []):
        henry = sum(lead_inductance(by_number[number]) for number, host in hosts.items() if host == cut["number"])
        henry += lead_inductance(by_number[cut["number"]])
        henries += henry
        key = f"lead{cut['number']}"
        joined.setdefault(frozenset((nodes[key + ".a"], nodes[key + ".b"])), []).append((cut["number"], henry))

    # two pins of one port meet in one node, so their stubs join the same two nodes; they are written as one
    # inductor, since parallel inductors leave ngspice's operating point singular
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for pair, found in joined.items():
        first, second = sorted(pair)
        if root(first) == root(second):
            raise ExtractionError(f"lead {found[0][0]} closes a loop of lead inductors between {first} and {second} "
                                  f"in {cell}")
        parent[root(first)] = root(second)
        if len(found) > 1:
            numbers = ", ".join(str(number) for number, _ in found)
            lines.append(f"* leads {numbers} join {first} and {second}; their inductances are in parallel")
        henry = 1.0 / sum(1.0 / value for _, value in found)
        lines.append(f"Llead{found[0][0]} {first} {second} {henry:.6g}")
    body_lines, substrate, shorted = tied(lines[2:], ports, ground)
    lines = lines[:2] + body_lines
    lines.append(".ends")
    result = "\n".join(lines) + "\n"

    written = set()
    for line in lines[2:-1]:
        if not line.startswith("*"):
            written.update(element_nodes(line))
    summary = {"nodes": len(written), "magic_fF": magic_farads * 1e15, "cut_coupling_fF": dropped * 1e15,
               "spiral_fF": spiral_farads * 1e15, "substrate_fF": shorted * 1e15,
               "total_fF": (magic_farads - dropped - shorted + spiral_farads) * 1e15,
               "spirals": len(table["inductors"]), "shielded": shielded, "leads": len(leads),
               "cut": len(table.get("leads", [])), "lumped": {str(key): item for key, item in sorted(hosts.items())},
               "lead_pH": henries * 1e12, "substrate_nodes": substrate}
    return result, summary


def tied(elements, ports, ground):
    """Magic's elements with every node that only capacitors reach tied to ground. Magic leaves the substrate
    under a resistor body as a node of its own with no contact, which leaves ngspice's operating point singular."""
    reached = {}
    for line in elements:
        if line.startswith("*"):
            continue
        for node in element_nodes(line):
            reached.setdefault(node, set()).add(line[0].upper())
    floating = sorted(node for node, kinds in reached.items() if kinds == {"C"} and node not in ports)
    kept, shorted = [], 0.0
    for line in elements:
        if line[0] == "C":
            fields = line.split()
            fields[1:3] = [ground if node in floating else node for node in fields[1:3]]
            if fields[1] == fields[2]:
                shorted += value(fields[3])
                continue
            line = " ".join(fields)
        kept.append(line)
    return kept, floating, shorted


def without_leads(text, ports):
    """The netlist with every lead inductor taken out and the faces of its cut joined again, the form that signoff
    signs off, since its pex check takes no inductor element."""
    lines = text.splitlines()
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for line in lines:
        if line.startswith("L"):
            first, second = (root(node) for node in line.split()[1:3])
            if first != second:
                # a port keeps its name
                keep, other = (second, first) if first not in ports and second in ports else (first, second)
                if other in ports:
                    raise ExtractionError(f"{line.split()[0]} joins the ports {keep} and {other}")
                parent[other] = keep
    kept = []
    for line in lines:
        if line.startswith("L"):
            continue
        if line.startswith("*") or line.startswith("."):
            kept.append(line.replace("and each lead's series inductance", "and each lead's cut joined again")
                        if line.startswith("*") else line)
            continue
        fields = line.split()
        nodes = set(element_nodes(line))
        kept.append(" ".join([fields[0]] + [root(field) if field in nodes else field for field in fields[1:]]))
    return "\n".join(kept) + "\n"


def write_atomic(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".part")
    temporary.write_text(text)
    os.replace(temporary, path)


def extract(cell, gds, ports, output, folder, leads_path=None, with_leads=None):
    started = time.monotonic()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    leads = read_leads(leads_path) if leads_path else []
    table = strip(Path(gds).resolve(), folder, leads)
    if table.get("cell") != cell:
        raise ExtractionError(f"{gds} holds the top cell {table.get('cell')}, not {cell}")
    if len(table.get("leads", [])) + len(table.get("unplaced", [])) != len(leads):
        raise ExtractionError(f"the layout took {len(table.get('leads', [])) + len(table.get('unplaced', []))} "
                              f"of the {len(leads)} leads of {cell}")
    text, nodes = magic(cell, table, folder)
    result, summary = netlist(cell, ports, text, nodes, table, leads)
    if with_leads is not None:
        write_atomic(with_leads, result)
    write_atomic(output, without_leads(result, ports))
    summary["seconds"] = round(time.monotonic() - started, 1)
    (folder / "summary.json").write_text(json.dumps(summary, indent=1))
    return result, summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cartis extract")
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--ports", required=True, help="the schematic's port order, space separated")
    parser.add_argument("--output", required=True, help="the netlist that signoff takes, without lead inductance")
    parser.add_argument("--leads", default=None, help="the layout's leads file, whose leads get their inductance")
    parser.add_argument("--with-leads", default=None, help="the netlist with each lead's inductance, for the benches")
    parser.add_argument("--folder", default=None)
    args = parser.parse_args(argv)
    try:
        _, summary = extract(args.cell, args.gds, args.ports.split(), args.output,
                             args.folder or f"build/extract/{args.cell}", args.leads, args.with_leads)
    except (ExtractionError, inductor.InductorError) as error:
        print(f"cartis extract: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}: {summary['nodes']} nodes, {summary['spirals']} spirals, {summary['leads']} leads "
          f"({summary['cut']} cut, {summary['lead_pH']:.1f} pH), {summary['total_fF']:.1f} fF of which Magic's "
          f"{summary['magic_fF'] - summary['cut_coupling_fF'] - summary['substrate_fF']:.1f} fF, in {summary['seconds']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
