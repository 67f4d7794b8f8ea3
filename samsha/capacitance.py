"""Hand calculation of one cap_cmim unit from the kit's own model files.

The cap_cmim subcircuit divides w and l by its sf parameter (1 um) before they reach the
cmim_core model, so CJ is read per um2 and CJSW per um. Only CJ names the corner's
cap_carea, and cap_cpara reaches no part of cap_cmim, so a corner scales the area term alone.
Under mismatch every instance draws its own agauss factor, which scales the whole unit by
1 + (draw - 1) / sqrt(w l) with w l in um2.
"""

import math
import re
from pathlib import Path

from samsha import kit

CORNER_FILE = "cornerCAP.lib"
SUBCIRCUIT = "cap_cmim"
MODEL_PARAMETERS = {"cj", "cjsw", "tc1", "tc2", "tnom"}
INSTANCE_PARAMETERS = {"w", "l", "scale"}


class CapacitanceError(ValueError):
    pass


# expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
            "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOKEN = re.compile(r"""
    \s*(?:
      (?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|mil|[tgkmunpf])?(?![\w.])
    | (?P<name>[a-z_]\w*)
    | (?P<operator>\*\*|==|!=|<=|>=|&&|\|\||[-+*/^()<>?:,!])
    )""", re.IGNORECASE | re.VERBOSE)
COMPARISONS = {"==": lambda a, b: a == b, "!=": lambda a, b: a != b, "<": lambda a, b: a < b,
               ">": lambda a, b: a > b, "<=": lambda a, b: a <= b, ">=": lambda a, b: a >= b}


def tokens(text):
    position, found = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            raise CapacitanceError(f"cannot read '{text[position:]}' in '{text}'")
        if match["number"] is not None:
            scale = SUFFIXES[match["suffix"].lower()] if match["suffix"] else 1.0
            found.append(("number", float(match["number"]) * scale))
        elif match["name"] is not None:
            found.append(("name", match["name"].lower()))
        else:
            found.append(("operator", match["operator"]))
        position = match.end()
    return found


class Parser:
    """Recursive descent over ngspice's expression grammar, as far as the kit's files use it."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self, operator=None):
        kind, value = self.peek()
        if kind is None or (operator is not None and (kind, value) != ("operator", operator)):
            raise CapacitanceError(f"expected {operator or 'more'} in '{self.text}'")
        self.index += 1
        return kind, value

    def accept(self, *operators):
        kind, value = self.peek()
        if kind == "operator" and value in operators:
            self.index += 1
            return value
        return None

    def parse(self):
        tree = self.ternary()
        if self.index != len(self.tokens):
            raise CapacitanceError(f"cannot read past '{self.peek()[1]}' in '{self.text}'")
        return tree

    def ternary(self):
        condition = self.logical()
        if self.accept("?"):
            chosen = self.ternary()
            self.take(":")
            return ("if", condition, chosen, self.ternary())
        return condition

    def logical(self):
        tree = self.comparison()
        while operator := self.accept("&&", "||"):
            tree = (operator, tree, self.comparison())
        return tree

    def comparison(self):
        tree = self.sum()
        if operator := self.accept(*COMPARISONS):
            tree = (operator, tree, self.sum())
        return tree

    def sum(self):
        tree = self.product()
        while operator := self.accept("+", "-"):
            tree = (operator, tree, self.product())
        return tree

    def product(self):
        tree = self.unary()
        while operator := self.accept("*", "/"):
            tree = (operator, tree, self.unary())
        return tree

    def unary(self):
        if operator := self.accept("-", "+", "!"):
            return ("unary" + operator, self.unary())
        tree = self.primary()
        if self.accept("**", "^"):
            tree = ("**", tree, self.unary())
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "number":
            return ("number", value)
        if kind == "name":
            if self.accept("("):
                arguments = [self.ternary()]
                while self.accept(","):
                    arguments.append(self.ternary())
                self.take(")")
                return ("call", value, arguments)
            return ("name", value)
        if value == "(":
            tree = self.ternary()
            self.take(")")
            return tree
        raise CapacitanceError(f"unexpected '{value}' in '{self.text}'")


def agauss_nominal(nominal, variation, sigmas):
    return nominal


FUNCTIONS = {"sqrt": math.sqrt, "agauss": agauss_nominal}


def evaluate(text, names, functions=FUNCTIONS):
    """Value of an ngspice expression (quotes and braces allowed) over the given names."""
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("'", "'"), ("{", "}")):
        text = text[1:-1]
    if not text.strip():
        raise CapacitanceError("an empty expression has no value")

    def value(tree):
        kind = tree[0]
        if kind == "number":
            return tree[1]
        if kind == "name":
            if tree[1] not in names:
                raise CapacitanceError(f"'{tree[1]}' has no value in '{text}'")
            return names[tree[1]]
        if kind == "call":
            if tree[1] not in functions:
                raise CapacitanceError(f"function '{tree[1]}' is not known in '{text}'")
            return functions[tree[1]](*(value(argument) for argument in tree[2]))
        if kind == "if":
            return value(tree[2]) if value(tree[1]) else value(tree[3])
        if kind.startswith("unary"):
            operand = value(tree[1])
            return {"unary-": -operand, "unary+": operand, "unary!": float(not operand)}[kind]
        first, second = value(tree[1]), value(tree[2])
        if kind in COMPARISONS:
            return float(COMPARISONS[kind](first, second))
        if kind == "&&":
            return float(bool(first) and bool(second))
        if kind == "||":
            return float(bool(first) or bool(second))
        if kind == "+":
            return first + second
        if kind == "-":
            return first - second
        if kind == "*":
            return first * second
        if kind == "/":
            if second == 0:
                raise CapacitanceError(f"division by zero in '{text}'")
            return first / second
        return first**second

    try:
        result = value(Parser(text).parse())
    except CapacitanceError:
        raise
    except (OverflowError, ValueError, TypeError) as error:
        raise CapacitanceError(f"'{text}' has no value: {error}") from None
    if not math.isfinite(result):
        raise CapacitanceError(f"'{text}' is not finite")
    return result


# files

ASSIGNMENT = re.compile(r"\s*(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")


def assignments(text):
    """The name = value pairs of a line's tail, in order, refusing anything else."""
    pairs, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if match is None:
            raise CapacitanceError(f"cannot read '{text[position:].strip()}' as name = value")
        pairs.append((match[1].lower(), match[2]))
        position = match.end()
    return pairs


def spice_lines(path):
    """Lines of a SPICE file without comments, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path} is missing")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CapacitanceError(f"{path} begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def section(corner, mismatch=False, models=None):
    """Parameters and model file of the corner's section of cornerCAP.lib."""
    models = Path(models) if models is not None else kit.ngspice_models_dir()
    name = f"cap_{corner}_mismatch" if mismatch else f"cap_{corner}"
    path = models / CORNER_FILE
    inside, parameters, includes = False, {}, []
    for line in spice_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == name:
            inside = True
        elif keyword == ".endl" and inside:
            if len(words) > 2 or (len(words) == 2 and words[1].lower() != name):
                raise CapacitanceError(f"{path}: section {name} ends as '{line}'")
            break
        elif inside and keyword == ".param":
            for parameter, text in assignments(line[len(words[0]):]):
                parameters[parameter] = evaluate(text, parameters)
        elif inside and keyword == ".include" and len(words) == 2:
            includes.append(words[1].strip("'\""))
        elif inside:
            raise CapacitanceError(f"{path}: cannot read '{line}' in section {name}")
    else:
        raise CapacitanceError(f"{path} has no complete section {name}")
    if len(includes) != 1:
        raise CapacitanceError(f"{path}: section {name} includes {len(includes)} files, not one")
    return parameters, models / includes[0]


def subcircuit(path):
    """The cap_cmim subcircuit of a model file, with the lines of its taken .if branches only."""
    lines = spice_lines(path)
    starts = [index for index, line in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", SUBCIRCUIT]]
    if len(starts) != 1:
        raise CapacitanceError(f"{path} holds {len(starts)} subcircuits {SUBCIRCUIT}, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if line.lower().split()[0] == ".ends":
            return body
        body.append(line)
    raise CapacitanceError(f"{path}: subcircuit {SUBCIRCUIT} has no .ends")


def model_card(path, name):
    cards = [line for line in spice_lines(path) if line.lower().split()[:2] == [".model", name.lower()]]
    if len(cards) != 1:
        raise CapacitanceError(f"{path} holds {len(cards)} models {name}, not one")
    match = re.fullmatch(r"\.model\s+\S+\s+c\s*\((.*)\)\s*", cards[0], re.IGNORECASE)
    if match is None:
        raise CapacitanceError(f"{path}: model {name} is not a capacitor model with parameters in parentheses")
    card = dict(assignments(match[1]))
    if missing := MODEL_PARAMETERS - card.keys():
        raise CapacitanceError(f"{path}: model {name} gives no {', '.join(sorted(missing))}")
    if unknown := card.keys() - MODEL_PARAMETERS:
        raise CapacitanceError(f"{path}: model {name} sets {', '.join(sorted(unknown))}, which this calculation leaves out")
    return card


def drawable_sides():
    """Least and greatest cmim side in m, from the PCell technology file."""
    rules = kit.rules()
    try:
        return evaluate(rules["cmim_minLW"], {}), evaluate(rules["cmim_maxLW"], {})
    except KeyError as error:
        raise CapacitanceError(f"the kit's technology file gives no {error.args[0]}") from None


class Unit:
    """One cap_cmim instance of width w and length l (in m), read at one corner section."""

    def __init__(self, w, l, corner, mismatch=False, models=None):
        least, greatest = drawable_sides()
        for name, side in (("w", w), ("l", l)):
            # the bounds come from the kit as rounded decimals, so they are met within 1 ppb
            if not least * (1 - 1e-9) <= side <= greatest * (1 + 1e-9):
                raise CapacitanceError(f"{name} = {side} m lies outside the kit's cmim sides of {least} to {greatest} m")
        self.corner_parameters, self.path = section(corner, mismatch, models)
        self.given = {"w": float(w), "l": float(l)}
        self.draws = {}
        self.parameters = self._parameters(self.corner_parameters, self.draws)
        self.series_ohm, self.capacitor = self._elements()
        self.card = model_card(self.path, self.capacitor["model"])

    def _parameters(self, corner_parameters, draws):
        names = dict(corner_parameters)
        for line in subcircuit(self.path):
            if line.lower().startswith(".param"):
                for name, text in assignments(line[len(".param"):]):
                    if name in self.given:
                        names[name] = self.given[name]
                        continue
                    found = []
                    names[name] = evaluate(text, names, FUNCTIONS | {"agauss": self._recorder(found)})
                    if found:
                        draws[name] = found
        return names

    @staticmethod
    def _recorder(found):
        def agauss(nominal, variation, sigmas):
            found.append((nominal, variation, sigmas))
            return nominal
        return agauss

    def _elements(self):
        branches, resistors, capacitors = [], [], []
        for line in subcircuit(self.path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".if":
                branches.append(bool(evaluate(line[len(words[0]):], self.parameters)))
            elif keyword == ".else":
                if not branches:
                    raise CapacitanceError(f"{self.path}: .else without .if in {SUBCIRCUIT}")
                branches[-1] = not branches[-1]
            elif keyword == ".endif":
                if not branches:
                    raise CapacitanceError(f"{self.path}: .endif without .if in {SUBCIRCUIT}")
                branches.pop()
            elif keyword == ".param" or not all(branches):
                continue
            elif keyword.startswith("r"):
                resistors.append(words)
            elif keyword.startswith("c"):
                capacitors.append(words)
            else:
                raise CapacitanceError(f"{self.path}: cannot read '{line}' in {SUBCIRCUIT}")
        if branches:
            raise CapacitanceError(f"{self.path}: an .if in {SUBCIRCUIT} has no .endif")
        if len(resistors) != 1 or len(capacitors) != 1:
            raise CapacitanceError(f"{self.path}: {SUBCIRCUIT} holds {len(resistors)} resistors and "
                                   f"{len(capacitors)} capacitors, not one of each")

        resistor = dict(assignments(" ".join(resistors[0][3:])))
        if set(resistor) != {"r"}:
            raise CapacitanceError(f"{self.path}: the series resistor of {SUBCIRCUIT} is not given as r = value")
        words = capacitors[0]
        if len(words) < 4:
            raise CapacitanceError(f"{self.path}: '{' '.join(words)}' names no model")
        capacitor = dict(assignments(" ".join(words[4:])))
        if unknown := capacitor.keys() - INSTANCE_PARAMETERS:
            raise CapacitanceError(f"{self.path}: the capacitor of {SUBCIRCUIT} sets {', '.join(sorted(unknown))}, "
                                   "which this calculation leaves out")
        if missing := {"w", "l"} - capacitor.keys():
            raise CapacitanceError(f"{self.path}: the capacitor of {SUBCIRCUIT} gives no {', '.join(sorted(missing))}")
        capacitor["model"] = words[3]
        return evaluate(resistor["r"], self.parameters), capacitor

    def scale(self, parameters=None):
        return evaluate(self.capacitor.get("scale", "1"), parameters or self.parameters)

    def value(self, name):
        return evaluate(self.card[name], self.parameters)

    def capacitance(self, temp=None):
        """Capacitance in F at temp in degrees C, by default the model's own TNOM."""
        width = evaluate(self.capacitor["w"], self.parameters)
        length = evaluate(self.capacitor["l"], self.parameters)
        nominal = self.value("tnom")
        difference = (nominal if temp is None else temp) - nominal
        factor = 1 + self.value("tc1") * difference + self.value("tc2") * difference**2
        area = self.value("cj") * width * length
        perimeter = 2 * self.value("cjsw") * (width + length)
        return (area + perimeter) * factor * self.scale()

    def mismatch_sigma(self):
        """Relative sigma of the unit's capacitance, from the one agauss draw of the subcircuit."""
        count = sum(len(found) for found in self.draws.values())
        if count != 1:
            raise CapacitanceError(f"{self.path}: {SUBCIRCUIT} holds {count} agauss draws, not one")
        name = next(iter(self.draws))
        nominal, variation, sigmas = self.draws[name][0]
        if sigmas <= 0 or variation <= 0:
            raise CapacitanceError(f"{self.path}: agauss({nominal}, {variation}, {sigmas}) has no spread")
        sigma = variation / sigmas
        shifted = [self.scale(self.parameters | {name: nominal + step}) for step in (-sigma, sigma)]
        if not math.isclose(self.scale(), 1, rel_tol=1e-12):
            raise CapacitanceError(f"{self.path}: the nominal draw scales {SUBCIRCUIT} by {self.scale()}, not 1")
        if not math.isclose(shifted[0] + shifted[1], 2, rel_tol=1e-9):
            raise CapacitanceError(f"{self.path}: the scale of {SUBCIRCUIT} is not linear in {name}")
        return (shifted[1] - shifted[0]) / 2

    def corner_scaled(self):
        """{model parameter: corner parameters that move it}, found by doubling each corner parameter in turn."""
        terms = {name: text for name, text in self.card.items() if name != "tnom"} | {"scale": self.capacitor.get("scale", "1")}
        moved = {}
        for corner_parameter, value in self.corner_parameters.items():
            parameters = self._parameters(self.corner_parameters | {corner_parameter: 2 * value}, {})
            for term, text in terms.items():
                if evaluate(text, parameters) != evaluate(text, self.parameters):
                    moved.setdefault(term, set()).add(corner_parameter)
        return moved


def capacitance(w, l, corner, temp=None, models=None):
    """Capacitance in F of one cap_cmim of w by l (in m) at a cornerCAP.lib corner (typ, bcs, wcs)."""
    return Unit(w, l, corner, models=models).capacitance(temp)


def unit_sigma(w, l, corner="typ", models=None):
    """Relative mismatch sigma of one cap_cmim unit, from the corner's mismatch section."""
    return Unit(w, l, corner, mismatch=True, models=models).mismatch_sigma()


def ratio_sigma(count, total, w, l, corner="typ", models=None):
    """Relative sigma of a group's mean unit against the mean unit of all active units.

    The group's deviation is (total - count) / total times the difference between its own mean
    and that of the other units, which leaves sigma_unit * sqrt(1 / count - 1 / total).
    """
    if int(count) != count or int(total) != total or not 1 <= count <= total:
        raise CapacitanceError(f"a group of {count} units is not a whole part of {total} units")
    return unit_sigma(w, l, corner, models) * math.sqrt(1 / count - 1 / total)
