"""Values of the kit's rppd, rhigh and cap_cmim, worked out from the ngspice model files as the kit ships them."""

import ast
import json
import math
import numbers
import operator
import os
import re
from dataclasses import dataclass

from . import spice

GRID = 0.005
RESISTOR_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAPACITOR_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")
ABSOLUTE_ZERO = -273.15

# r3_cmc parameters that move the zero-bias resistance or the fixed end capacitance, with the defaults of r3_cmc.va
R3_USED = {
    "tnom": 27.0, "tmin": -100.0, "tmax": 500.0, "tminclip": -100.0, "tmaxclip": 500.0, "scale": 1.0, "shrink": 0.0,
    "rsh": 100.0, "xw": 0.0, "nwxw": 0.0, "wexw": 0.0, "fdrw": 1.0, "fdxwinf": 0.0, "xl": 0.0, "xlw": 0.0,
    "rc": 0.0, "rcw": 0.0, "ca": 0.0, "cp": 0.0,
    "tc1": 0.0, "tc2": 0.0, "tc1l": 0.0, "tc2l": 0.0, "tc1w": 0.0, "tc2w": 0.0, "tc1wl": 0.0, "tc2wl": 0.0,
    "tc1rc": 0.0, "tc2rc": 0.0,
}
# these would change the small-signal values in ways left out here, so a card must keep their defaults
R3_DEFAULT_ONLY = {"sw_accpo": 0.0, "cja": 0.0, "cjp": 0.0, "isa": 0.0, "isp": 0.0,
                   "nsig_rsh": 0.0, "nsig_w": 0.0, "nsig_l": 0.0, "sig_rsh": 0.0, "sig_w": 0.0, "sig_l": 0.0}
# the depletion factor cancels at zero bias when sw_accpo = 0; the rest is bias, noise, heat or mismatch
R3_IGNORED = {
    "level", "version", "subversion", "revision", "type", "rthresh", "imax", "lmin", "lmax", "wmin", "wmax",
    "jmax", "vmax", "dxlsat", "nst", "ats", "atsl", "dfinf", "dfw", "dfl", "dfwl",
    "sw_dfgeo", "dp", "dpw", "dpwe", "dpl", "dple", "dpwl", "ecrit", "ecorn", "sw_vsatt", "grpo", "du", "fc",
    "na", "pa", "ma", "aja", "np", "pp", "mp", "ajp", "vbv", "ibv", "nbv", "kfn", "afn", "bfn", "sw_fngeo", "ea",
    "xis", "xvsat", "tc1dp", "tc2dp", "tc1vbv", "tc2vbv", "tc1nbv", "tc1kfn", "tegth", "gth0", "gthp", "gtha",
    "gthc", "cth0", "cthp", "ctha", "cthc", "smm_rsh", "smm_w", "smm_l", "sw_mmgeo", "sw_noise", "sw_et",
    "sw_lin", "sw_mman",
}
R3_INSTANCE = {"w", "l", "wd", "a1", "p1", "c1", "a2", "p2", "c2", "trise", "m", "sw_mman", "nsmm_rsh", "nsmm_w",
               "nsmm_l", "sw_noise", "sw_et", "sw_lin"}
CAPACITOR_USED = {"cj": 0.0, "cjsw": 0.0, "narrow": 0.0, "short": 0.0, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0}
CAPACITOR_INSTANCE = {"w", "l", "scale", "m", "ic"}

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SCALED = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])[a-z]*")
OPERATORS = {
    ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
    ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos,
    ast.Gt: operator.gt, ast.Lt: operator.lt, ast.GtE: operator.ge, ast.LtE: operator.le,
    ast.Eq: operator.eq, ast.NotEq: operator.ne,
}
FUNCTIONS = {"sqrt": math.sqrt, "exp": math.exp, "ln": math.log, "log": math.log, "abs": abs, "min": min, "max": max}


class PassiveError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    device: str
    w: float
    l: float
    temperature: float
    corner: str
    resistance: float
    body: float
    ends: float
    end_capacitance: tuple


@dataclass(frozen=True)
class Capacitor:
    w: float
    l: float
    temperature: float
    corner: str
    capacitance: float
    resistance: float


# inputs

def positive(device, name, value):
    if value is None:
        raise PassiveError(f"{device} {name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PassiveError(f"{device} {name} = {value!r} is not a finite number")
    if value <= 0:
        raise PassiveError(f"{device} {name} = {value!r} must be positive")
    return float(value)


def at_least(device, name, value, smallest):
    value = positive(device, name, value)
    if value < smallest - 1e-9:
        raise PassiveError(f"{device} {name} = {value:g} um is under the minimum {smallest:g} um")
    return value


def temperature_in(device, value, lowest=None, highest=None):
    if value is None:
        raise PassiveError(f"{device} temperature is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise PassiveError(f"{device} temperature = {value!r} is not a finite number")
    if value <= ABSOLUTE_ZERO:
        raise PassiveError(f"{device} temperature = {value:g} C is not above absolute zero")
    if lowest is not None and not lowest <= value <= highest:
        raise PassiveError(f"{device} temperature = {value:g} C is outside the model's {lowest:g} to {highest:g} C")
    return float(value)


def corner_in(device, corner, known):
    if corner not in known:
        raise PassiveError(f"{device} corner {corner!r} is not one of {', '.join(known)}")
    return corner


# kit files

def kit_path(*parts):
    try:
        root = spice.pdk_root()
    except spice.SpiceError as error:
        raise PassiveError(str(error)) from None
    path = root.joinpath(spice.KIT, "libs.tech", *parts)
    if not path.is_file():
        raise PassiveError(f"the kit has no {path.name} at {path}")
    return path


def model_path(name):
    return kit_path("ngspice", "models", name)


PARSED = {}


def parsed(path, reader):
    """Read a kit file once per version of it on disk."""
    stamp = path.stat()
    key = (str(path), reader.__name__, stamp.st_mtime_ns, stamp.st_size)
    if key not in PARSED:
        PARSED[key] = reader(path)
    return PARSED[key]


def logical_lines(path):
    """Lower-case lines with comments dropped and '+' continuations joined, each with its line number."""
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split(";", 1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise PassiveError(f"{path.name} line {number}: continuation with no line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:].strip())
        else:
            lines.append((number, text))
    return [(number, text.lower()) for number, text in lines]


def split_assignments(text, where):
    """Leading words (nodes, names) and the name=expression pairs after them, in order."""
    words = re.sub(r"\s*=\s*", "=", text).split()
    leading, pairs = [], []
    for word in words:
        name, equals, expression = word.partition("=")
        if not equals:
            if pairs:
                raise PassiveError(f"{where}: cannot read '{word}' after the parameters")
            leading.append(word)
        elif not re.fullmatch(r"[a-z_]\w*", name) or not expression:
            raise PassiveError(f"{where}: cannot read '{word}'")
        else:
            pairs.append((name, expression))
    return leading, pairs


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise PassiveError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def evaluate(expression, names, where):
    """An ngspice parameter expression, refusing anything beyond arithmetic, comparisons and a few functions."""
    text = SCALED.sub(lambda match: f"({match.group(1)}*{SUFFIX[match.group(2)]!r})", expression.strip("{}' "))
    text = text.replace("^", "**")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise PassiveError(f"{where}: cannot read the expression '{expression}'") from None

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise PassiveError(f"{where}: '{node.id}' is not defined")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in OPERATORS:
            return float(OPERATORS[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS \
                and not node.keywords:
            return float(FUNCTIONS[node.func.id](*(value(argument) for argument in node.args)))
        raise PassiveError(f"{where}: cannot read the expression '{expression}'")

    try:
        return value(tree.body)
    except PassiveError:
        raise
    except (ArithmeticError, ValueError, TypeError) as error:
        raise PassiveError(f"{where}: '{expression}' gives no value ({error})") from None


def read_corners(path):
    """Every .lib section: its .param assignments as written and the files it includes."""
    sections, current = {}, None
    for number, text in logical_lines(path):
        words = text.split()
        if words[0] == ".lib" and len(words) == 2:
            current = sections.setdefault(words[1], {"parameters": [], "includes": []})
        elif words[0] == ".endl":
            current = None
        elif current is None:
            continue
        elif words[0] == ".param":
            leading, pairs = split_assignments(text[len(".param"):], f"{path.name} line {number}")
            if leading or not pairs:
                raise PassiveError(f"{path.name} line {number}: cannot read '{text}'")
            current["parameters"] += pairs
        elif words[0] == ".include" and len(words) == 2:
            current["includes"].append(words[1].strip("'\""))
        else:
            raise PassiveError(f"{path.name} line {number}: cannot read '{text}'")
    return sections


def corner_values(filename, section, wanted):
    """Values of one corner section, with the model file it includes."""
    path = model_path(filename)
    sections = parsed(path, read_corners)
    if section not in sections:
        raise PassiveError(f"{path.name} has no section {section}")
    entry = sections[section]
    where = f"{path.name} section {section}"
    values = {}
    for name, expression in entry["parameters"]:
        values[name] = evaluate(expression, values, f"{where} parameter {name}")
    for name in wanted:
        if name not in values:
            raise PassiveError(f"{where} has no parameter {name}")
    if len(entry["includes"]) != 1:
        raise PassiveError(f"{where} includes {len(entry['includes'])} model files, not one")
    return values, entry["includes"][0]


def read_models(path):
    """Subcircuits (header parameters, body lines) and top-level .model cards of a model file."""
    subcircuits, models, current = {}, {}, None
    for number, text in logical_lines(path):
        words = text.split()
        where = f"{path.name} line {number}"
        if words[0] == ".subckt":
            leading, pairs = split_assignments(text, where)
            if len(leading) < 2:
                raise PassiveError(f"{where}: .subckt without a name")
            current = subcircuits.setdefault(leading[1], {"parameters": pairs, "body": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["body"].append((number, text))
        elif words[0] == ".model":
            models[words[1]] = model_card(text, where)
    return {"subcircuits": subcircuits, "models": models}


def model_card(text, where):
    words = text.split(None, 3)
    if len(words) < 3:
        raise PassiveError(f"{where}: cannot read the model card '{text}'")
    rest = words[3].strip() if len(words) > 3 else ""
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    leading, pairs = split_assignments(rest, where)
    if leading:
        raise PassiveError(f"{where}: cannot read '{leading[0]}' in the model card of {words[1]}")
    return {"name": words[1], "kind": words[2], "parameters": pairs, "where": where}


def subcircuit(filename, name, given, names):
    """Parameters of one subcircuit with the instance values given, the lines of its body that apply, and the
    .model cards inside it."""
    path = model_path(filename)
    found = parsed(path, read_models)
    if name not in found["subcircuits"]:
        raise PassiveError(f"{path.name} has no subcircuit {name}")
    entry = found["subcircuits"][name]
    values = dict(names)
    header = [(pair, f"{path.name} .subckt {name}") for pair in entry["parameters"]]
    lines, models, taken = [], {}, []
    for number, text in entry["body"]:
        where = f"{path.name} line {number}"
        words = text.split()
        if words[0] == ".param":
            leading, pairs = split_assignments(text[len(".param"):], where)
            if leading:
                raise PassiveError(f"{where}: cannot read '{text}'")
            header += [(pair, where) for pair in pairs]
            continue
        lines.append((number, text))

    for (parameter, expression), where in header:
        if parameter in given:
            values[parameter] = given[parameter]
        else:
            values[parameter] = evaluate(expression, values, f"{where} parameter {parameter}")
    for parameter in given:
        if parameter not in dict(pair for pair, _ in header):
            raise PassiveError(f"{path.name} subcircuit {name} has no parameter {parameter}")

    # keep the branch of each .if that holds, as ngspice does
    branches = []
    for number, text in lines:
        where = f"{path.name} line {number}"
        words = text.split()
        if words[0] == ".if":
            holds = bool(evaluate(text[3:].strip(), values, where))
            branches.append([holds, holds])
        elif words[0] == ".elseif":
            if not branches:
                raise PassiveError(f"{where}: .elseif outside .if")
            holds = not branches[-1][1] and bool(evaluate(text[7:].strip(), values, where))
            branches[-1] = [holds, branches[-1][1] or holds]
        elif words[0] == ".else":
            if not branches:
                raise PassiveError(f"{where}: .else outside .if")
            branches[-1] = [not branches[-1][1], True]
        elif words[0] == ".endif":
            if not branches:
                raise PassiveError(f"{where}: .endif outside .if")
            branches.pop()
        elif all(branch[0] for branch in branches):
            if words[0] == ".model":
                card = model_card(text, where)
                models[card["name"]] = card
            else:
                taken.append((number, text))
    if branches:
        raise PassiveError(f"{path.name} subcircuit {name}: .if without .endif")
    return values, taken, models, found["models"]


def element(lines, kind, filename, device):
    """The one element line of a kind (first letter) in a subcircuit body."""
    found = [(number, text) for number, text in lines if text[0] == kind]
    if len(found) != 1:
        raise PassiveError(f"{filename} subcircuit {device} has {len(found)} '{kind}' elements, not one")
    return found[0]


def card_values(card, names, used, default_only, ignored, source):
    """Values of a model card's parameters that matter, refusing those it cannot account for."""
    values = dict(used)
    for name, expression in card["parameters"]:
        where = f"{card['where']} ({card['name']}) parameter {name}"
        if name in ignored:
            continue
        if name not in used and name not in default_only:
            raise PassiveError(f"{where} is not known to cartis.passives")
        try:
            value = evaluate(expression, names, where)
        except PassiveError as error:
            undefined = re.search(r"'(\w+)' is not defined", str(error))
            if undefined:
                raise PassiveError(f"{where} uses {undefined.group(1)}, which {source} does not define") from None
            raise
        if name in default_only and value != default_only[name]:
            raise PassiveError(f"{where} = {value:g}; only {default_only[name]:g} is modelled")
        values[name] = value
    return values


def drawn_minimum(key):
    path = kit_path("klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        table = parsed(path, lambda found: json.loads(found.read_text()))
    except json.JSONDecodeError as error:
        raise PassiveError(f"{path.name} cannot be read: {error}") from None
    parameters = table.get("techParams") if isinstance(table, dict) else None
    if not isinstance(parameters, dict) or key not in parameters:
        raise PassiveError(f"{path.name} has no techParams entry {key}")
    return spice_number(str(parameters[key]), f"{path.name} {key}") * 1e6


# resistors

def resistor(device, w, l, temperature, corner_name):
    corner_in(device, corner_name, RESISTOR_CORNERS)
    w = at_least(device, "w", w, drawn_minimum(f"{device}_minW"))
    l = at_least(device, "l", l, drawn_minimum(f"{device}_minL"))
    sheet, filename = corner_values("cornerRES.lib", corner_name, [f"rsh_{device}"])
    values, lines, models, _ = subcircuit(filename, device, {"w": w * 1e-6, "l": l * 1e-6, "b": 0.0, "m": 1.0},
                                          sheet)

    number, text = element(lines, "n", filename, device)
    where = f"{filename} line {number}"
    leading, pairs = split_assignments(text, where)
    if len(leading) != 6 or leading[5] not in models:
        raise PassiveError(f"{where}: expected 'name n1 nc n2 dt model' before the parameters")
    instance = {}
    for name, expression in pairs:
        if name not in R3_INSTANCE:
            raise PassiveError(f"{where} instance parameter {name} is not known to cartis.passives")
        instance[name] = evaluate(expression, values, f"{where} instance parameter {name}")
    card = models[leading[5]]
    if card["kind"] != "r3_cmc":
        raise PassiveError(f"{card['where']}: model {card['name']} is {card['kind']}, not r3_cmc")
    model = card_values(card, values, R3_USED, R3_DEFAULT_ONLY, R3_IGNORED, f"cornerRES.lib section {corner_name}")
    if instance.get("m", 1.0) != 1.0 or instance.get("sw_mman", 0.0) != 0.0:
        raise PassiveError(f"{where}: only m = 1 without mismatch analysis is modelled")

    temperature = temperature_in(device, temperature, model["tmin"], model["tmax"])
    return r3_cmc(device, w, l, temperature, corner_name, model, instance)


def r3_cmc(device, w, l, temperature, corner_name, model, instance):
    """Zero-bias body and end resistance and fixed end capacitance, as r3_cmc.va works them out."""
    scale = (1.0 - 0.01 * model["shrink"]) * model["scale"] * 1e6
    width, length = instance["w"] * scale, instance["l"] * scale
    dogbone = instance.get("wd", 0.0) * scale
    contacts = [instance.get("c1", 0.0), instance.get("c2", 0.0)]
    contacted = sum(count > 0 for count in contacts)

    offset = 0.5 * contacted * (model["xl"] + model["xlw"] / width)
    effective_width = (width + model["xw"] + model["nwxw"] / width
                       + model["fdxwinf"] * (1.0 - math.exp(-width / model["fdrw"])))
    effective_width /= 1.0 - model["wexw"] * dogbone / (length * width)
    effective_length = length + offset
    if effective_width <= 0 or effective_length <= 0:
        raise PassiveError(f"{device} w = {w:g} um, l = {l:g} um leave no effective body")

    tc1 = model["tc1"] + model["tc1w"] / effective_width \
        + 0.5 * contacted * (model["tc1l"] + model["tc1wl"] / effective_width) / effective_length
    tc2 = model["tc2"] + model["tc2w"] / effective_width \
        + 0.5 * contacted * (model["tc2l"] + model["tc2wl"] / effective_width) / effective_length
    # r3_cmc bends the device temperature within 1 C of its clip limits, so the same is done here
    device_temperature = temperature + instance.get("trise", 0.0)
    if device_temperature < model["tminclip"] + 1.0:
        device_temperature = model["tminclip"] + math.exp(device_temperature - model["tminclip"] - 1.0)
    elif device_temperature > model["tmaxclip"] - 1.0:
        device_temperature = model["tmaxclip"] - math.exp(model["tmaxclip"] - device_temperature - 1.0)
    rise = device_temperature - model["tnom"]
    body_factor = 1.0 + rise * (tc1 + rise * tc2)
    end_factor = 1.0 + rise * (model["tc1rc"] + rise * model["tc2rc"])
    if min(body_factor, end_factor) < 0.11:
        raise PassiveError(f"{device} at {temperature:g} C is where r3_cmc clips its temperature factor")

    body = model["rsh"] * effective_length / effective_width * body_factor
    per_contact = model["rc"] + model["rcw"] / width
    ends = sum(per_contact / count for count in contacts if model["rc"] > 0 and count > 0) * end_factor
    capacitance = tuple(model["ca"] * instance.get(f"a{end}", 0.0) * scale ** 2
                        + model["cp"] * instance.get(f"p{end}", 0.0) * scale for end in (1, 2))
    return Resistor(device=device, w=w, l=l, temperature=temperature, corner=corner_name,
                    resistance=body + ends, body=body, ends=ends, end_capacitance=capacitance)


def remembered(function, *arguments):
    """function(*arguments), kept for plain numbers and names: the kit files are parsed on every call."""
    if not all(isinstance(value, (int, float, str)) and not isinstance(value, bool) for value in arguments):
        return function(*arguments)
    key = (function.__name__, os.environ.get("PDK_ROOT"), *arguments)
    if key not in MEMORY:
        MEMORY[key] = function(*arguments)
    return MEMORY[key]


MEMORY = {}


def rppd(w, l, temperature=27.0, corner="res_typ"):
    """The kit's rppd, b = 0 and m = 1, w and l in um."""
    return remembered(resistor, "rppd", w, l, temperature, corner)


def rhigh(w, l, temperature=27.0, corner="res_typ"):
    """The kit's rhigh, b = 0 and m = 1, w and l in um."""
    return remembered(resistor, "rhigh", w, l, temperature, corner)


def rppd_length(resistance, w, temperature=27.0, corner="res_typ"):
    """The rppd length (um, on the 5 nm grid) that gives the resistance at width w."""
    target = positive("rppd", "resistance", resistance)
    first, second = rppd(w, 1.0, temperature, corner), rppd(w, 2.0, temperature, corner)
    slope = second.resistance - first.resistance
    exact = 1.0 + (target - first.resistance) / slope
    shortest = drawn_minimum("rppd_minL")
    if exact < shortest - 1e-9:
        raise PassiveError(f"rppd resistance = {target:g} ohm needs l = {exact:.4g} um at w = {w:g} um, "
                           f"under the minimum {shortest:g} um")
    return nearest(lambda length: rppd(w, length, temperature, corner).resistance, target, exact, shortest)


def nearest(value_at, target, exact, smallest):
    """The grid point next to an exact solution whose value lies closer to the target."""
    below = max(math.floor(exact / GRID + 1e-6), math.ceil(smallest / GRID - 1e-6))
    candidates = [round(step * GRID, 3) for step in (below, below + 1)]
    return min(candidates, key=lambda size: abs(value_at(size) - target))


# capacitors

def cap_cmim(w, l, corner="cap_typ", *, temperature=27.0):
    """The kit's cap_cmim, w and l in um: capacitance (F) and the series resistance of the subcircuit."""
    return remembered(capacitor_values, w, l, corner, temperature)


def capacitor_values(w, l, corner, temperature):
    corner_in("cap_cmim", corner, CAPACITOR_CORNERS)
    smallest = drawn_minimum("cmim_minLW")
    w = at_least("cap_cmim", "w", w, smallest)
    l = at_least("cap_cmim", "l", l, smallest)
    temperature = temperature_in("cap_cmim", temperature)
    names, filename = corner_values("cornerCAP.lib", corner, ["cap_carea"])
    values, lines, models, top_models = subcircuit(filename, "cap_cmim", {"w": w * 1e-6, "l": l * 1e-6}, names)

    number, text = element(lines, "r", filename, "cap_cmim")
    where = f"{filename} line {number}"
    leading, pairs = split_assignments(text, where)
    if len(leading) == 4:
        pairs = [("r", leading[3])]
    if dict(pairs).keys() != {"r"} or len(leading) not in (3, 4):
        raise PassiveError(f"{where}: expected 'name n1 n2 r=value'")
    resistance = evaluate(dict(pairs)["r"], values, f"{where} r")

    number, text = element(lines, "c", filename, "cap_cmim")
    where = f"{filename} line {number}"
    leading, pairs = split_assignments(text, where)
    cards = {**top_models, **models}
    if len(leading) != 4 or leading[3] not in cards:
        raise PassiveError(f"{where}: expected 'name n1 n2 model' before the parameters")
    instance = {"scale": 1.0, "m": 1.0}
    for name, expression in pairs:
        if name not in CAPACITOR_INSTANCE:
            raise PassiveError(f"{where} instance parameter {name} is not known to cartis.passives")
        instance[name] = evaluate(expression, values, f"{where} instance parameter {name}")
    card = cards[leading[3]]
    if card["kind"] != "c":
        raise PassiveError(f"{card['where']}: model {card['name']} is {card['kind']}, not c")
    model = card_values(card, values, CAPACITOR_USED, {}, set(), f"cornerCAP.lib section {corner}")

    # ngspice's semiconductor capacitor: cj per unit area and cjsw per unit edge of the instance's own w and l
    width, length = instance["w"] - model["narrow"], instance["l"] - model["short"]
    drawn = model["cj"] * width * length + model["cjsw"] * 2.0 * (width + length)
    rise = temperature - model["tnom"]
    factor = 1.0 + model["tc1"] * rise + model["tc2"] * rise * rise
    return Capacitor(w=w, l=l, temperature=temperature, corner=corner,
                     capacitance=drawn * factor * instance["scale"] * instance["m"], resistance=resistance)


# the kit's largest MIM device is 5625 um2 (MIM.g); a larger cap_cmim is drawn and netlisted as equal units
CMIM_LARGEST_SIDE = 75.0
GRID_UM = 0.005


def cmim_units(w, l):
    """Columns, rows and unit w and l (um) of a cap_cmim of w x l, as equal parallel units on the 5 nm grid
    where one device would be larger than the kit allows."""
    w = positive("cap_cmim", "w", w)
    l = positive("cap_cmim", "l", l)
    columns, rows = (math.ceil(round(side / CMIM_LARGEST_SIDE, 6)) for side in (w, l))
    unit_w, unit_l = (round(math.floor(round(side / count / GRID_UM, 6)) * GRID_UM, 6)
                      for side, count in ((w, columns), (l, rows)))
    return columns, rows, unit_w, unit_l


def cmim_array(w, l, corner="cap_typ", *, temperature=27.0):
    """A cap_cmim of w x l as the units that cmim_units gives, in parallel."""
    columns, rows, unit_w, unit_l = cmim_units(w, l)
    unit = cap_cmim(unit_w, unit_l, corner, temperature=temperature)
    count = columns * rows
    return Capacitor(w=w, l=l, temperature=unit.temperature, corner=unit.corner,
                     capacitance=unit.capacitance * count, resistance=unit.resistance / count)


def cmim_side(capacitance, corner="cap_typ"):
    """The side (um, on the 5 nm grid) of a square cap_cmim of that capacitance at 27 C."""
    target = positive("cap_cmim", "capacitance", capacitance)
    one, two, three = (cap_cmim(side, side, corner).capacitance for side in (10.0, 20.0, 30.0))

    # a s^2 + b s + c through sides of 10, 20 and 30 um
    area = (three - 2 * two + one) / 200
    edge = (two - one) / 10 - 30 * area
    fixed = one - 100 * area - 10 * edge
    exact = (-edge + math.sqrt(edge * edge - 4 * area * (fixed - target))) / (2 * area)
    smallest = drawn_minimum("cmim_minLW")
    if exact < smallest - 1e-9:
        raise PassiveError(f"cap_cmim capacitance = {target:g} F needs a side of {exact:.4g} um, "
                           f"under the minimum {smallest:g} um")
    return nearest(lambda side: cap_cmim(side, side, corner).capacitance, target, exact, smallest)
