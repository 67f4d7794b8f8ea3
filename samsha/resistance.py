import math
import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from samsha import kit, kitfile
from samsha.kitfile import LINES


class ResistanceError(ValueError):
    pass


# kit lines

SHEET = re.compile(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", LINES)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", LINES)
SUBCIRCUIT = re.compile(r"^\.subckt\s+rppd\s.*?^\.ends\s+rppd\s*$", LINES | re.DOTALL)
MODEL = re.compile(r"^\.model\s+res_rppd\s+r3_cmc\s(.*)$", LINES)
ELEMENT = re.compile(r"^NR1\s+1\s+bn\s+2\s+dt\s+res_rppd\s(.*)$", LINES)
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")
DEFAULT_TNOM = re.compile(r"^`MPRcc\(\s*tnom\s*,\s*([^\s,]+)\s*,", LINES)

# the subcircuit's own expressions that the hand calculation follows, with b = 0
WIDTH = re.compile(r"w\+(\S+)")
LENGTH = "(b+1)*l+(2/kappa*weff+ps)*b"
END = "rzspec/w-(postsim>0)*rqrc/w"

# r3_cmc parameters that would add terms the hand calculation leaves out
UNCOVERED = ("xl", "xlw", "nwxw", "wexw", "fdxwinf", "rcw", "tc1l", "tc2l", "tc1w", "tc2w", "tc1wl", "tc2wl",
             "scale", "shrink")


number = partial(kitfile.number, error=ResistanceError)
find = partial(kitfile.find, error=ResistanceError)
read = partial(kitfile.read, error=ResistanceError)


def joined(text):
    """Lines with their + continuations joined and ; comments cut."""
    text = re.sub(r";[^\n]*", "", text)
    return re.sub(r"\n\s*\+", " ", text)


def pairs(text, path, what):
    found = {}
    for name, value in PAIR.findall(text):
        if name.lower() in found:
            raise ResistanceError(f"{path}: {what} gives {name} twice")
        found[name.lower()] = value
    return found


def value(table, name, path, what):
    if name not in table:
        raise ResistanceError(f"{path}: {what} gives no {name}")
    return number(table[name], path)


# kit files

@dataclass(frozen=True)
class Segment:
    """Body and end resistance in ohm at the model's nominal temperature, and their coefficients."""

    body: float
    ends: float
    tc1: float
    tc2: float
    tc1rc: float
    tc2rc: float
    tnom: float

    def at(self, temp):
        difference = temp - self.tnom
        return (self.body * (1 + self.tc1 * difference + self.tc2 * difference**2)
                + self.ends * (1 + self.tc1rc * difference + self.tc2rc * difference**2))

    def slope(self, temp):
        difference = temp - self.tnom
        return self.body * (self.tc1 + 2 * self.tc2 * difference) + self.ends * (self.tc1rc + 2 * self.tc2rc * difference)


def section(corner, models):
    """rsh_rppd of a cornerRES.lib section, and the text and path of the model file it includes."""
    name = f"res_{corner}"
    path = models / "cornerRES.lib"
    body = kitfile.library_section(path, name, ResistanceError)
    sheet = number(find(SHEET, body, path, f"rsh_rppd in {name}"), path)
    included = models / find(INCLUDE, body, path, f".include in {name}")
    return sheet, joined(read(included)), included


def default_tnom(source):
    source = Path(source) if source is not None else kit.tech_dir() / "verilog-a" / "r3_cmc" / "r3_cmc.va"
    return number(find(DEFAULT_TNOM, read(source), source, "default of tnom"), source)


def check_sides(w, l):
    rules = kit.rules()
    for name, side in (("w", w), ("l", l)):
        try:
            least, greatest = (number(rules[f"rppd_{bound}{name.upper()}"], kit.tech_json()) for bound in ("min", "max"))
        except KeyError as error:
            raise ResistanceError(f"{kit.tech_json()} gives no {error.args[0]}") from None
        # the bounds are float products (0.5 * 1e-6), so they are met within 1 ppb
        if not least * (1 - 1e-9) <= side <= greatest * (1 + 1e-9):
            raise ResistanceError(f"{name} = {side} m lies outside the kit's rppd range of {least} to {greatest} m")


def segment(w, l, corner, models=None, source=None):
    """One straight rppd (b = 0) of drawn w by l in m, at a cornerRES.lib corner (typ, bcs, wcs).

    The subcircuit widens w by its own offset and the r3_cmc model adds xw, so the body is
    rsh l / (w + offset + xw). Each of the two ends adds rc = rzspec / w.
    """
    check_sides(w, l)
    models = Path(models) if models is not None else kit.ngspice_models_dir()
    sheet, text, path = section(corner, models)

    body = find(SUBCIRCUIT, text, path, "subcircuit rppd")
    parameters = pairs("\n".join(line for line in joined(body).splitlines() if line.lower().startswith(".param")),
                       path, "rppd's .param")
    offset = WIDTH.fullmatch(parameters.get("weff", ""))
    if not offset:
        raise ResistanceError(f"{path}: weff of rppd is not w plus a number")
    if parameters.get("leff") != LENGTH:
        raise ResistanceError(f"{path}: leff of rppd is not {LENGTH}")
    if parameters.get("rz") != END or value(parameters, "postsim", path, "rppd") != 0:
        raise ResistanceError(f"{path}: rz of rppd is not {END} with postsim = 0")

    element = pairs(find(ELEMENT, joined(body), path, "element NR1 of rppd"), path, "NR1")
    wanted = {"l": "leff", "w": "weff", "c1": "1", "c2": "1", "trise": "trise"}
    if any(element.get(name) != expected for name, expected in wanted.items()) or value(parameters, "trise", path, "rppd") != 0:
        raise ResistanceError(f"{path}: NR1 of rppd is not res_rppd L=leff W=weff c1=1 c2=1 trise=0")

    model = pairs(find(MODEL, joined(text), path, "model res_rppd"), path, "res_rppd")
    if model.get("rsh") != "rsh_rppd" or model.get("rc") != "rz":
        raise ResistanceError(f"{path}: res_rppd does not take rsh = rsh_rppd and rc = rz")
    for name in UNCOVERED:
        if name in model and number(model[name], path) != 0:
            raise ResistanceError(f"{path}: res_rppd sets {name}, which the hand calculation leaves out")

    width_um = (w + number(offset[1], path)) * 1e6 + value(model, "xw", path, "res_rppd")
    ends = 2 * value(parameters, "rzspec", path, "rppd") / w
    tnom = value(model, "tnom", path, "res_rppd") if "tnom" in model else default_tnom(source)
    tc2rc = value(model, "tc2rc", path, "res_rppd") if "tc2rc" in model else 0.0
    return Segment(sheet * l * 1e6 / width_um, ends, value(model, "tc1", path, "res_rppd"),
                   value(model, "tc2", path, "res_rppd"), value(model, "tc1rc", path, "res_rppd"), tc2rc, tnom)


def resistance(w, l, corner, temp=None, models=None, source=None):
    """Resistance in ohm of one straight rppd at a corner and temp (the model's tnom if None)."""
    part = segment(w, l, corner, models, source)
    return part.at(part.tnom if temp is None else temp)


def temperature_coefficient(w, l, corner, temp, models=None, source=None):
    """dR/dT over R in 1/K at temp, of one straight rppd and so of any string of equal ones."""
    if not math.isfinite(temp):
        raise ResistanceError(f"the temperature {temp} is not a number")
    part = segment(w, l, corner, models, source)
    return part.slope(temp) / part.at(temp)
