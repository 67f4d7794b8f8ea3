import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

RELATIVE = 0.10
ABSOLUTE_FF = 0.5
INNER = "(inner)"

# spice scale letters, in fF; case does not matter, so 1F is a femtofarad as in spice
SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnum]?)f?")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Pair:
    nets: tuple
    own: float
    signoff: float

    @property
    def difference(self):
        return abs(self.own - self.signoff)

    @property
    def tolerance(self):
        return max(RELATIVE * max(abs(self.own), abs(self.signoff)), ABSOLUTE_FF)

    @property
    def agrees(self):
        # a tie at the tolerance agrees, whatever floating-point noise under 1e-6 fF says
        return round(self.difference, 6) <= round(self.tolerance, 6)


# netlists

def farads_to_ff(text):
    """A SPICE capacitance (0.5p, 71.37189f, 5.1403e-16) in fF."""
    match = VALUE.fullmatch(text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a capacitance")
    return float(match[1]) * SCALE[match[2]]


def coupling(path, pieces=False):
    """Total capacitance between each pair of nets of a netlist, in fF, keyed by the sorted pair.

    With pieces, a node named NET__PIECE counts as NET, which is how the sign-off extraction
    names the pieces of a net. Capacitance within one net is dropped. A net that is no port of the
    subcircuit counts as INNER, because the two extractions name such nets differently, and
    capacitance between two different inner nets is kept under the pair (INNER, INNER).
    """
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:]
        else:
            lines.append([number, line])

    totals = {}
    subcircuits = 0
    ports = set()
    for number, line in lines:
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subcircuits += 1
            ports = set(words[2:])
            continue
        if words[0][0] not in "cC":
            continue
        if len(words) != 4:
            raise NetlistError(f"{path}: line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        first, second = words[1], words[2]
        if pieces:
            first, second = first.split("__")[0], second.split("__")[0]
        try:
            value = farads_to_ff(words[3])
        except NetlistError as error:
            raise NetlistError(f"{path}: line {number}: {error}") from None
        if value < 0:
            raise NetlistError(f"{path}: line {number}: negative capacitance {words[3]}")
        if first == second:
            continue
        first, second = (net if net in ports else INNER for net in (first, second))
        key = tuple(sorted((first, second)))
        totals[key] = totals.get(key, 0.0) + value

    if subcircuits != 1:
        raise NetlistError(f"{path}: {subcircuits} subcircuits, not one")
    if not totals:
        raise NetlistError(f"{path}: no capacitance between nets")
    return totals


def compare(own, signoff):
    """Every pair of nets found in either extraction, with the missing side read as 0 fF."""
    return [Pair(key, own.get(key, 0.0), signoff.get(key, 0.0)) for key in sorted(set(own) | set(signoff))]


# report

def cells_of(config):
    path = Path(config)
    if not path.is_file():
        raise NetlistError(f"{path}: file is missing")
    try:
        cells = tomllib.loads(path.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise NetlistError(f"{path}: no [library] cells ({error})") from None
    if not cells:
        raise NetlistError(f"{path}: [library] cells is empty")
    return cells


def report(cell, pairs):
    lines = [f"{cell}", f"  {'nets':<14} {'own fF':>10} {'signoff fF':>10} {'diff fF':>9}  verdict"]
    for pair in pairs:
        verdict = "agrees" if pair.agrees else "differs"
        nets = " ".join(pair.nets)
        lines.append(f"  {nets:<14} {pair.own:>10.4f} {pair.signoff:>10.4f} {pair.difference:>9.4f}  {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m samsha.pexcheck")
    parser.add_argument("config", help="sign-off configuration whose [library] cells are compared")
    parser.add_argument("--own", default="build/pex/{cell}/{cell}.spice")
    parser.add_argument("--signoff", default="build/extracted/{cell}.spice")
    args = parser.parse_args(argv)

    try:
        cells = cells_of(args.config)
    except NetlistError as error:
        print(f"pexcheck: {error}")
        return 1

    failed = 0
    for cell in cells:
        try:
            own = coupling(args.own.format(cell=cell))
            signoff = coupling(args.signoff.format(cell=cell), pieces=True)
        except NetlistError as error:
            print(f"{cell}\n  cannot compare: {error}")
            failed += 1
            continue
        pairs = compare(own, signoff)
        print(report(cell, pairs))
        failed += sum(not pair.agrees for pair in pairs)

    tolerance = f"{RELATIVE:.0%} of the larger figure or {ABSOLUTE_FF} fF"
    if failed:
        print(f"pexcheck: {failed} pairs or cells differ by more than {tolerance}")
        return 1
    print(f"pexcheck: every pair of {len(cells)} cells agrees within {tolerance}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
