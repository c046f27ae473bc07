"""xschem views of the whole DA: the three lines, the top matrix_da and the symbol of every cell it places."""

from cartis import design as designs
from cartis.cells import CELLS, CMIM, COLUMN_BASES, INDUCTOR, NMOS, PMOS, RHIGH, RPPD
from cartis.views import deck
from cartis.views.deck import number

TOP_PORTS = ("rfin", "rfout", "vdd", "vss")
BIAS_PORTS = CELLS["bias_cell"]["ports"]
SYMBOLS = {("res", "rppd"): RPPD, ("res", "rhigh"): RHIGH, ("cap", "cap_cmim"): CMIM, ("ind", "inductor2"): INDUCTOR}
# pin positions of the kit's symbols, in the symbol's pin order; the pmos symbol has its drain below
PIN_OFFSETS = {
    NMOS: ((20, -30), (-20, 0), (20, 30), (20, 0)),
    PMOS: ((20, 30), (-20, 0), (20, -30), (20, 0)),
    RPPD: ((0, -30), (0, 30)),
    RHIGH: ((0, -30), (0, 30)),
    CMIM: ((0, -30), (0, 30)),
    INDUCTOR: ((0, -30), (0, 30), (30, 30)),
}
SPACING = 200

# the project's own symbols: pins on both sides of a box, the first half on the left
PIN_PITCH = 20
BODY = 80
LEAD = 20


def lines(amplifier):
    """Ports and elements of each line subcircuit."""
    columns = range(amplifier.columns)
    return {
        "gate_line": (("rfin", *(f"gate_{k}" for k in columns), "vg1", "vss"), deck.gate_line(amplifier.gate)[0]),
        "central_line": ((*(f"central_{k}" for k in columns), "vdd", "vss"),
                         deck.central_line(amplifier.central)[0]),
        "output_line": ((*(f"out_{k}" for k in columns), "rfout", "vdd", "vss"), deck.output_line(amplifier.output)[0]),
    }


# schematics

def header(note):
    return ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
            f"T {{{note}}} 0 -300 0 0 0.3 0.3 {{}}"]


def ports_column(ports):
    return [f"C {{iopin.sym}} -300 {-200 + 20 * index} 0 0 {{name=p{index} lab={port}}}"
            for index, port in enumerate(ports)]


def attributes(part):
    """The xschem attributes of a kit part; a resistor's body is an attribute, not a pin."""
    size = {key: number(value) for key, value in part.size.items()}
    if part.kind == "mos":
        return f"l={size['l']}u w={size['w']}u ng={int(part.size['ng'])} m=1 model={part.model} spiceprefix=X"
    if part.kind == "res":
        return f"w={size['w']}e-6 l={size['l']}e-6 model={part.model} body=vss spiceprefix=X b=0 m=1"
    if part.kind == "ind":
        return (f"m=1 value=1n footprint=1206 device={part.model} spiceprefix=X "
                f"w={size['w']}e-6 s={size['s']}e-6 d={size['d']}e-6 nr_r={int(part.size['nr_r'])}")
    return f"model={part.model} w={size['w']}e-6 l={size['l']}e-6 m=1 spiceprefix=X"


def placed_parts(parts):
    """Kit symbols in a row, each given as (name, symbol, part, nets in the symbol's pin order)."""
    text = []
    label = 0
    for column, (name, symbol_name, part, nets) in enumerate(parts):
        x = column * SPACING
        text.append(f"C {{{symbol_name}}} {x} 0 0 0 {{name={name} {attributes(part)}}}")
        for (dx, dy), net in zip(PIN_OFFSETS[symbol_name], nets):
            text.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 0 {{name=l{label} lab={net}}}")
            label += 1
    return text


def line_schematic(ports, elements, note):
    # the spiral's symbol has the substrate as its third pin
    parts = [(element.name, SYMBOLS[element.part.kind, element.part.model], element.part,
              (*element.nets, "vss") if element.part.kind == "ind" else element.nets)
             for element in deck.written(elements)]
    return "\n".join(header(note) + ports_column(ports) + placed_parts(parts)) + "\n"


def pin_points(ports):
    rows = (len(ports) + 1) // 2
    points = {}
    for index, port in enumerate(ports):
        side, row = (-1, index) if index < rows else (1, index - rows)
        points[port] = (side * (BODY + LEAD), row * PIN_PITCH)
    return points


def symbol(ports, note):
    rows = (len(ports) + 1) // 2
    bottom = rows * PIN_PITCH
    text = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
            'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
            f"T {{{note}}} {-BODY} -70 0 0 0.2 0.2 {{hide=instance}}",
            f"P 4 5 {-BODY} -20 {BODY} -20 {BODY} {bottom} {-BODY} {bottom} {-BODY} -20 {{}}",
            f"T {{@symname}} 0 -45 0 0 0.3 0.3 {{hcenter=true}}",
            f"T {{@name}} {BODY} -45 0 1 0.25 0.25 {{}}"]
    for port, (x, y) in pin_points(ports).items():
        inner = BODY if x > 0 else -BODY
        flip = 1 if x > 0 else 0
        text.append(f"L 4 {x} {y} {inner} {y} {{}}")
        text.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        text.append(f"T {{{port}}} {inner + (-5 if flip else 5)} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    return "\n".join(text) + "\n"


def place(name, cell, ports, nets, origin, label):
    """An instance of one of the project's own symbols, a net label on each pin."""
    x0, y0 = origin
    text = [f"C {{{cell}.sym}} {x0} {y0} 0 0 {{name={name}}}"]
    for port, (dx, dy) in pin_points(ports).items():
        flip = 1 if dx > 0 else 0
        text.append(f"C {{lab_pin.sym}} {x0 + dx} {y0 + dy} 0 {flip} {{name=l{label} lab={nets[port]}}}")
        label += 1
    return text, label


def top_schematic(amplifier, line_ports, note):
    text = header(note) + ports_column(TOP_PORTS)
    label = 0
    columns = range(amplifier.columns)

    # lines, on their own port names
    for index, (name, ports) in enumerate(line_ports.items()):
        placed, label = place(f"x{name}", name, ports, {port: port for port in ports}, (index * 600, -500), label)
        text += placed

    # columns
    for k in columns:
        nets = {"in": f"gate_{k}", "out": f"central_{k}", "vb": f"vb2_{k}", "vdd": "vdd", "vss": "vss"}
        placed, label = place(f"xcascaded_{k}", f"cascaded_cell_{k}", CELLS["cascaded_cell"]["ports"], nets,
                              (k * 600, 0), label)
        text += placed
        nets = {"in": f"central_{k}", "out": f"out_{k}", "vb": f"vb3_{k}", "vcas": "vcas", "vss": "vss"}
        placed, label = place(f"xcs_{k}", f"cs_cell_{k}", CELLS["cs_cell"]["ports"], nets, (k * 600, 300), label)
        text += placed

    # bias
    placed, label = place("xbias", "bias_cell", BIAS_PORTS, {port: port for port in BIAS_PORTS},
                          (amplifier.columns * 600, 0), label)
    text += placed
    return "\n".join(text) + "\n"


def views(design_path):
    """Every file of the top by file name. The whole design is checked before anything is returned."""
    amplifier = designs.amplifier(design_path)
    note = f"generated by cartis views from {design_path}; do not edit"
    built = lines(amplifier)
    line_ports = {name: ports for name, (ports, _) in built.items()}

    files = {}
    for base in COLUMN_BASES:
        for k in range(amplifier.columns):
            files[f"{base}_{k}.sym"] = symbol(CELLS[base]["ports"], note)
    files["bias_cell.sym"] = symbol(BIAS_PORTS, note)
    for name, (ports, elements) in built.items():
        files[f"{name}.sym"] = symbol(ports, note)
        files[f"{name}.sch"] = line_schematic(ports, elements, note)
    files["matrix_da.sym"] = symbol(TOP_PORTS, note)
    files["matrix_da.sch"] = top_schematic(amplifier, line_ports, note)
    return files
