import math
import re
from functools import partial
from pathlib import Path

from samsha import kit, kitfile
from samsha.kitfile import LINES


class MismatchError(ValueError):
    pass


KINDS = ("nmos", "pmos")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", LINES)
SWITCH = r"\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*([^\s)]+)\)"


number = partial(kitfile.number, error=MismatchError)
read = partial(kitfile.read, error=MismatchError)


def draws(kind):
    """The four agauss draws that every element of sg13_lv_<kind> must carry, by parameter."""
    prefix = f"sg13g2_lv_{kind}"
    area = r"/sqrt\(m\*l\*w\*1e12\)"
    return {
        "dw": re.compile(rf"\sw\s*=\s*'agauss\(w,\s*{prefix}_dw_mm,\s*{SWITCH}\)'", re.IGNORECASE),
        "dl": re.compile(rf"\sl\s*=\s*'agauss\(l,\s*{prefix}_dl_mm,\s*{SWITCH}\)'", re.IGNORECASE),
        "delvto": re.compile(rf"\sdelvto\s*=\s*'agauss\(0,\s*{prefix}_delvto_mm{area},\s*{SWITCH}\)'", re.IGNORECASE),
        "factuo": re.compile(rf"\sfactuo\s*=\s*'agauss\(1,\s*{prefix}_factuo_mm{area},\s*{SWITCH}\)'", re.IGNORECASE),
    }


def section(process, models):
    """Text of every file that the mos_<process>_mismatch section of cornerMOSlv.lib includes."""
    name = f"mos_{process}_mismatch"
    path = models / "cornerMOSlv.lib"
    included = INCLUDE.findall(kitfile.library_section(path, name, MismatchError))
    if not included:
        raise MismatchError(f"{path}: section {name} includes no file")
    return [(read(models / file), models / file) for file in included]


def spreads(kind, process="tt", models=None):
    """{dw, dl, delvto, factuo: one sigma} of sg13_lv_<kind>, before the area scaling of delvto and factuo."""
    if kind not in KINDS:
        raise MismatchError(f"{kind} is not one of {', '.join(KINDS)}")
    models = Path(models) if models is not None else kit.ngspice_models_dir()
    files = section(process, models)

    values = {}
    for name in ("dw", "dl", "delvto", "factuo"):
        parameter = re.compile(rf"^\s*\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)\s*$", LINES)
        found = [(text, path) for text, path in files for _ in parameter.findall(text)]
        if len(found) != 1:
            raise MismatchError(f"expected one sg13g2_lv_{kind}_{name}_mm in the files of mos_{process}_mismatch, found {len(found)}")
        text, path = found[0]
        values[name] = number(parameter.search(text)[1], path)

    subcircuit = re.compile(rf"^\.subckt\s+sg13_lv_{kind}\s.*?^\.ends\b", LINES | re.DOTALL)
    found = [(body, path) for text, path in files for body in subcircuit.findall(text)]
    if len(found) != 1:
        raise MismatchError(f"expected one subcircuit sg13_lv_{kind} in the files of mos_{process}_mismatch, found {len(found)}")
    body, path = found[0]
    body = re.sub(r"\n\s*\+", " ", body)
    header = body.splitlines()[0]
    switch = re.search(r"\smm_ok\s*=\s*(\S+)", header)
    if not switch or number(switch[1], path) != 1:
        raise MismatchError(f"{path}: sg13_lv_{kind} draws no mismatch, because mm_ok is not 1")

    elements = [line for line in body.splitlines() if re.match(rf"\s*Nsg13_lv_{kind}\s", line, re.IGNORECASE)]
    if not elements:
        raise MismatchError(f"{path}: sg13_lv_{kind} holds no element Nsg13_lv_{kind}")
    sigmas = {}
    for name, pattern in draws(kind).items():
        counts = {number(match, path) for line in elements for match in pattern.findall(line)}
        if sum(len(pattern.findall(line)) == 1 for line in elements) != len(elements) or len(counts) != 1:
            raise MismatchError(f"{path}: not every element of sg13_lv_{kind} draws {name} as the kit's agauss line")
        sigmas[name] = counts.pop()
    spread = {name: values[name] / sigmas[name] for name in values}
    if any(value <= 0 for value in spread.values()):
        raise MismatchError(f"{path}: a draw of sg13_lv_{kind} has no spread")
    return spread


def check(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MismatchError(f"{name} = {value} is not a positive number")


def device(kind, w, l, m=1, process="tt", models=None):
    """Sigma of the threshold in V and of the relative current factor, of one device of w by l in m.

    The current factor moves with factuo, w and l, each drawn on its own.
    """
    check(w=w, l=l, m=m)
    spread = spreads(kind, process, models)
    area = math.sqrt(m * l * w * 1e12)
    beta = math.hypot(spread["factuo"] / area, spread["dw"] / w, spread["dl"] / l)
    return spread["delvto"] / area, beta


def offset_sigma(kind, w, l, gm_over_id, process="tt", models=None):
    """Sigma in V of the gate difference of two equal devices at one current."""
    check(gm_over_id=gm_over_id)
    threshold, beta = device(kind, w, l, process=process, models=models)
    return math.sqrt(2) * math.hypot(threshold, beta / gm_over_id)


def ratio_sigma(kind, reference, output, gm_over_id, process="tt", models=None):
    """Relative sigma of a mirror's output current, for (w, l) of the reference and of the output device.

    Both devices are taken at one gm/Id, which holds for equal current densities.
    """
    check(gm_over_id=gm_over_id)
    parts = [device(kind, w, l, process=process, models=models) for w, l in (reference, output)]
    threshold = math.hypot(*(part[0] for part in parts))
    beta = math.hypot(*(part[1] for part in parts))
    return math.hypot(gm_over_id * threshold, beta)
