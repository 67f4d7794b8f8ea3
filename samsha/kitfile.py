import math
import re

LINES = re.IGNORECASE | re.MULTILINE
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)
SUFFIXES = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class KitFileError(ValueError):
    pass


def number(text, source, error=KitFileError):
    """Value of a number or a product of numbers (0.9*1.5E-15), with SPICE suffixes."""
    matches = [NUMBER.fullmatch(factor.strip()) for factor in text.split("*")]
    value = math.prod(float(match[1]) * SUFFIXES[match[2].lower()] for match in matches if match)
    if None in matches or not math.isfinite(value):
        raise error(f"{source}: '{text}' is not a number or a product of numbers")
    return value


def find(pattern, text, path, what, error=KitFileError):
    found = pattern.findall(text)
    if len(found) != 1:
        raise error(f"{path}: expected one {what}, found {len(found)}")
    return found[0]


def read(path, error=KitFileError):
    if not path.is_file():
        raise error(f"{path} is missing")
    return path.read_text()


def library_section(path, name, error=KitFileError):
    """Text between .LIB name and .ENDL name of a corner file, which must hold that section once."""
    pattern = re.compile(rf"^\.LIB\s+{re.escape(name)}\s*$(.*?)^\.ENDL\s+{re.escape(name)}\s*$", LINES | re.DOTALL)
    return find(pattern, read(path, error), path, f"section {name}", error)
