# ==============================================================================
# area.py   device area of the schematic netlists
# ==============================================================================
#
# Usage: python3 layout/area.py [--drawn CELL=WxH] TOP.sp
# WxH is the drawn size of CELL in um; its ratio to CELL's device area is then
# applied to the rest of the circuit.

import ast
import operator
import os
import re
import sys

# ------------------------------------------------------------------------------
# Device footprints
# ------------------------------------------------------------------------------
# Lengths in um. The MOS stripe is the contacted diffusion between two gates in
# Magic's sg13_hv generator (finger pitch L + 0.38 in layout/brokaw.tcl), with
# one more stripe at the end. The rppd head is the GatPoly that the generator
# draws past each end of the body. The npn13G2 unit is the kit cell's outline
# (pSD) in sg13g2_pr.gds. No guard ring, well or spacing is counted.
MOS_STRIPE = 0.38
RPPD_HEAD = 0.43
NPN_UNIT = (6.70, 7.11)

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
KINDS = ("mos", "rppd", "mim", "npn")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


class AreaError(Exception):
    """A netlist whose device area can't be summed."""


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def number(text):
    """A SPICE number with its scale suffix (16u, 1.5meg, 100k), or None."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value = float(match[1] + (match[2] or ""))
    return value * SUFFIX[match[3].lower()] if match[3] else value


def evaluate(text, params):
    """A plain number or a braced expression of numbers, parameters and + - * /."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    plain = number(text)
    if plain is not None:
        return plain
    source = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?[a-z]*(?![\w.])",
                    lambda match: repr(number(match[0])), text, flags=re.IGNORECASE)
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise AreaError(f"cannot read the value '{text}'") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in params:
                raise AreaError(f"'{text}' uses {node.id}, which is not a parameter")
            return params[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise AreaError(f"cannot read the value '{text}'")

    return walk(tree)


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

def lines_of(path, seen=None):
    """Logical lines of a SPICE file and of the files it includes, comments removed."""
    seen = set() if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        raise AreaError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise AreaError(f"{path}: missing")
    seen.add(path)
    lines = []
    with open(path) as stream:
        for number_, raw in enumerate(stream, 1):
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise AreaError(f"{path}:{number_}: continuation without a line")
                lines[-1] = (lines[-1][0] + " " + line[1:], lines[-1][1])
                continue
            words = line.split()
            if words[0].lower() == ".include":
                if len(words) != 2:
                    raise AreaError(f"{path}:{number_}: cannot read '{line.strip()}'")
                lines += lines_of(os.path.join(os.path.dirname(path), words[1].strip("\"'")), seen)
                continue
            lines.append((line.strip(), f"{path}:{number_}"))
    return lines


def split(words):
    """Positional words and key=value settings of one line, with 'w = 2u' joined."""
    text = re.sub(r"\s*=\s*", "=", " ".join(words))
    positional, settings = [], {}
    for word in re.findall(r"\S+=\{[^}]*\}|\S+", text):
        if "=" in word:
            key, _, value = word.partition("=")
            settings[key.lower()] = value
        else:
            if settings:
                raise AreaError(f"'{word}' follows the settings")
            positional.append(word)
    return positional, settings


def parameters(text, params, where):
    """The .param settings of one line, each evaluated against those before it."""
    _, settings = split(text.split()[1:])
    if not settings:
        raise AreaError(f"{where}: a .param without a value")
    for key, value in settings.items():
        params[key] = evaluate(value, params)


def read(path):
    """Subcircuits by name (ports, device lines, own parameters) and the global parameters."""
    cells, params, current = {}, {}, None
    for text, where in lines_of(path):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise AreaError(f"{where}: .subckt inside {current['name']}")
            if len(words) < 2:
                raise AreaError(f"{where}: a .subckt without a name")
            current = {"name": words[1], "lines": [], "params": []}
            cells[words[1].lower()] = current
        elif keyword == ".ends":
            if not current:
                raise AreaError(f"{where}: .ends outside a subcircuit")
            current = None
        elif keyword == ".param":
            if current:
                current["params"].append((text, where))
            else:
                parameters(text, params, where)
        elif keyword.startswith("."):
            continue
        elif current:
            current["lines"].append((text, where))
    if current:
        raise AreaError(f"{current['name']} has no .ends")
    return cells, params


# ------------------------------------------------------------------------------
# Areas
# ------------------------------------------------------------------------------

def device_area(model, settings, params, where):
    """Kind and area in um2 of one kit device."""
    def value(key, default=None):
        if key not in settings:
            if default is None:
                raise AreaError(f"{where}: {model} has no {key}")
            return default
        result = evaluate(settings[key], params)
        if not result > 0:
            raise AreaError(f"{where}: {key} of {model} is {result:g}")
        return result

    if model in MOS:
        width, length, fingers = value("w") * 1e6, value("l") * 1e6, value("ng", 1)
        if fingers != int(fingers):
            raise AreaError(f"{where}: ng is {fingers:g}")
        return "mos", width / fingers * (fingers * (length + MOS_STRIPE) + MOS_STRIPE)
    if model == "rppd":
        return "rppd", value("w") * 1e6 * (value("l") * 1e6 + 2 * RPPD_HEAD)
    if model == "cap_cmim":
        return "mim", value("w") * 1e6 * value("l") * 1e6
    if model == "npn13g2":
        if value("nx", 1) != 1:
            raise AreaError(f"{where}: the npn13G2 footprint is known for Nx=1 only")
        return "npn", NPN_UNIT[0] * NPN_UNIT[1]
    return None, 0.0


def cell_area(cells, globals_, name, stack=(), overrides=None, where=""):
    """Device area of one cell by kind, counted through its instances, and its leaf count.

    overrides are an instance's settings of the cell's own parameters."""
    key = name.lower()
    if key not in cells:
        raise AreaError(f"subcircuit {name} is not defined")
    if key in stack:
        raise AreaError(f"subcircuit {name} contains itself")
    cell = cells[key]
    params = dict(globals_)
    own = set()
    for text, place in cell["params"]:
        parameters(text, params, place)
        own |= set(split(text.split()[1:])[1])
    for parameter, value in (overrides or {}).items():
        if parameter not in own:
            raise AreaError(f"{where}: {name} has no parameter {parameter}")
        params[parameter] = value
    total = dict.fromkeys(KINDS, 0.0)
    counts = {}
    for text, where in cell["lines"]:
        positional, settings = split(text.split())
        element = positional[0][0].lower()
        if element == "c":
            continue
        if element != "x" or len(positional) < 3:
            raise AreaError(f"{where}: '{text[:60]}' is not a kit device or subcircuit instance")
        if "m" in settings:
            raise AreaError(f"{where}: m= is not counted, repeat the instance")
        model = positional[-1].lower()
        kind, area = device_area(model, settings, params, where)
        if kind:
            total[kind] += area
            counts[positional[-1]] = counts.get(positional[-1], 0) + 1
            continue
        settings = {parameter: evaluate(value, params) for parameter, value in settings.items()}
        inner, inner_counts = cell_area(cells, globals_, positional[-1], stack + (key,), settings, where)
        for part in KINDS:
            total[part] += inner[part]
        for model_name, count in inner_counts.items():
            counts[model_name] = counts.get(model_name, 0) + count
    return total, counts


def blocks(cells, globals_, top):
    """Rows of (instance, cell, area by kind, device counts) for every instance of the top cell."""
    key = top.lower()
    if key not in cells:
        raise AreaError(f"subcircuit {top} is not defined")
    rows = []
    for text, where in cells[key]["lines"]:
        positional, settings = split(text.split())
        if positional[0][0].lower() != "x":
            continue
        settings = {parameter: evaluate(value, globals_) for parameter, value in settings.items()}
        area, counts = cell_area(cells, globals_, positional[-1], (key,), settings, where)
        rows.append((positional[0], positional[-1], area, counts))
    if not rows:
        raise AreaError(f"{top} holds no instance")
    return rows


def estimate(rows, drawn=None):
    """Device total, and with a drawn cell its ratio and the whole-circuit estimate in um2."""
    device = sum(sum(area.values()) for _, _, area, _ in rows)
    figures = {"device_um2": device}
    if drawn:
        name, width, height = drawn
        own = [sum(area.values()) for _, cell, area, _ in rows if cell.lower() == name.lower()]
        if len(own) != 1:
            raise AreaError(f"the top cell holds {len(own)} instances of {name}, not one")
        if not own[0] > 0:
            raise AreaError(f"{name} holds no device area")
        figures[f"{name}_device_um2"] = own[0]
        figures[f"{name}_drawn_um2"] = width * height
        figures["factor"] = width * height / own[0]
        figures["estimate_um2"] = width * height + figures["factor"] * (device - own[0])
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def table(rows):
    header = f"{'instance':10s} {'cell':12s} {'MOS':>9s} {'rppd':>9s} {'MIM':>9s} {'npn':>9s} {'total':>9s}  devices"
    lines = [header, "-" * len(header)]
    sums = dict.fromkeys(KINDS, 0.0)
    for instance, cell, area, counts in rows:
        for kind in KINDS:
            sums[kind] += area[kind]
        devices = ", ".join(f"{count} {model}" for model, count in sorted(counts.items()))
        lines.append(f"{instance:10s} {cell:12s} " + " ".join(f"{area[kind]:9.0f}" for kind in KINDS)
                     + f" {sum(area.values()):9.0f}  {devices}")
    lines.append("-" * len(header))
    lines.append(f"{'total':23s} " + " ".join(f"{sums[kind]:9.0f}" for kind in KINDS) + f" {sum(sums.values()):9.0f}")
    return "\n".join(lines)


def parse_drawn(text):
    match = re.fullmatch(r"(\w+)=([\d.]+)x([\d.]+)", text)
    if not match:
        raise AreaError(f"--drawn takes CELL=WxH in um, not '{text}'")
    return match[1], float(match[2]), float(match[3])


def main(arguments):
    drawn = None
    if arguments[:1] == ["--drawn"]:
        if len(arguments) < 2:
            raise AreaError("--drawn needs CELL=WxH")
        drawn, arguments = parse_drawn(arguments[1]), arguments[2:]
    if len(arguments) != 1:
        raise AreaError("give one top netlist")
    path = arguments[0]
    cells, globals_ = read(path)
    top = os.path.splitext(os.path.basename(path))[0]
    rows = blocks(cells, globals_, top)
    print(f"Device area of {top} in um2, estimate from the schematic netlists (devices only,")
    print("no guard rings, wells, spacing or wiring)")
    print(table(rows))
    for name, value in estimate(rows, drawn).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        sys.exit(1)
