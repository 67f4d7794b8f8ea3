import math
import re
from functools import partial
from pathlib import Path

from samsha import kit, kitfile
from samsha.kitfile import LINES


class CapacitanceError(ValueError):
    pass


# kit lines

AREA = re.compile(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", LINES)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", LINES)
MODEL = re.compile(r"^\.model\s+cmim_core\s+C\s*\(\s*TC1=(\S+)\s+TC2=(\S+)\s+TNOM=(\S+)"
                   r"\s+CJ=cap_carea\s+CJSW=([^\s)]+)\s*\)\s*$", LINES)
SUBCIRCUIT = re.compile(r"^\.subckt\s+cap_cmim\s.*?^\.ends\s+cap_cmim\s*$", LINES | re.DOTALL)
SIZE_FACTOR = re.compile(r"^\.param\s+sf\s*=\s*(\S+)\s*$", LINES)
ELEMENT = re.compile(r"^\s*C1\s+1\s+MINUS\s+cmim_core\s+l=l/sf\s+w=w/sf\s+(?:ic=ic\s+)?"
                     r"scale=(?:1|'\(1\+\(cap_carea_mm-1\)/sqrt\(l\*w\*([^\s)]+)\)\)')\s*$", LINES)
MISMATCH_ON = re.compile(r"^\.param\s+mm_ok\s*=\s*(\S+)\s*$", LINES)
DRAW = re.compile(r"^\.param\s+cap_carea_mm\s*=\s*'agauss\(1,\s*([^\s,]+),\s*"
                  r"\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*([^\s)]+)\)\)'\s*$", LINES)



number = partial(kitfile.number, error=CapacitanceError)
find = partial(kitfile.find, error=CapacitanceError)
read = partial(kitfile.read, error=CapacitanceError)


# kit files

def section(corner, models, mismatch):
    """cap_carea of a cornerCAP.lib section, and the text and path of the model file it includes."""
    models = Path(models) if models is not None else kit.ngspice_models_dir()
    name = f"cap_{corner}_mismatch" if mismatch else f"cap_{corner}"
    path = models / "cornerCAP.lib"
    body = kitfile.library_section(path, name, CapacitanceError)
    area = number(find(AREA, body, path, f"cap_carea in {name}"), path)
    included = models / find(INCLUDE, body, path, f".include in {name}")
    return area, read(included), included


def subcircuit(text, path):
    """Body and sf of cap_cmim, and the area factor of the mismatch scale of C1 ('' for scale=1)."""
    body = find(SUBCIRCUIT, text, path, "subcircuit cap_cmim")
    factors = ELEMENT.findall(body)
    if len(set(factors)) != 1 or len(factors) != len(re.findall(r"^\s*C1\s", body, LINES)):
        raise CapacitanceError(f"{path}: C1 of cap_cmim is not cmim_core l=l/sf w=w/sf with one kit scale")
    return body, number(find(SIZE_FACTOR, body, path, "sf in cap_cmim"), path), factors[0]


def drawable_sides():
    """Least and greatest cmim side in m, from the PCell technology file."""
    rules = kit.rules()
    try:
        return tuple(number(rules[name], kit.tech_json()) for name in ("cmim_minLW", "cmim_maxLW"))
    except KeyError as error:
        raise CapacitanceError(f"{kit.tech_json()} gives no {error.args[0]}") from None


def check_sides(w, l):
    least, greatest = drawable_sides()
    for name, side in (("w", w), ("l", l)):
        # the bounds are float products (1.14 * 1e-6), so they are met within 1 ppb
        if not least * (1 - 1e-9) <= side <= greatest * (1 + 1e-9):
            raise CapacitanceError(f"{name} = {side} m lies outside the kit's cmim sides of {least} to {greatest} m")


# unit

def capacitance(w, l, corner, temp=None, models=None):
    """Capacitance in F of one cap_cmim of w by l (in m) at a cornerCAP.lib corner and temp (TNOM if None).

    cap_cmim divides w and l by sf before they reach cmim_core, so CJ is taken per um2 and CJSW per um.
    """
    check_sides(w, l)
    area, text, path = section(corner, models, mismatch=False)
    tc1, tc2, nominal, sidewall = (number(value, path) for value in find(MODEL, text, path, "model cmim_core"))
    _, size_factor, _ = subcircuit(text, path)

    width, length = w / size_factor, l / size_factor
    difference = 0 if temp is None else temp - nominal
    return (area * width * length + 2 * sidewall * (width + length)) * (1 + tc1 * difference + tc2 * difference**2)


def unit_sigma(w, l, corner="typ", models=None):
    """Relative mismatch sigma of one cap_cmim unit, from the corner's mismatch section."""
    check_sides(w, l)
    _, text, path = section(corner, models, mismatch=True)
    body, _, factor = subcircuit(text, path)
    if not factor or number(find(MISMATCH_ON, body, path, "mm_ok in cap_cmim"), path) != 1:
        raise CapacitanceError(f"{path}: cap_cmim draws no mismatch, because C1 has scale=1 or mm_ok is not 1")

    variation, sigmas = (number(value, path) for value in find(DRAW, body, path, "agauss line of cap_carea_mm"))
    if variation <= 0 or sigmas <= 0:
        raise CapacitanceError(f"{path}: agauss(1, {variation}, {sigmas}) of cap_carea_mm has no spread")
    return variation / sigmas / math.sqrt(w * l * number(factor, path))


def ratio_sigma(count, total, w, l, corner="typ", models=None):
    """Relative sigma of a group's mean unit against the mean unit of all active units.

    The group deviates by (total - count) / total times the difference of its mean from that of
    the other units, which leaves sigma_unit * sqrt(1 / count - 1 / total).
    """
    if int(count) != count or int(total) != total or not 1 <= count <= total:
        raise CapacitanceError(f"a group of {count} units is not a whole part of {total} units")
    return unit_sigma(w, l, corner, models) * math.sqrt(1 / count - 1 / total)
