"""Numbers a post script needs from a deck's .param lines and from its run log."""

import re
from pathlib import Path

from . import MeasurementError

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1)


def params(path):
    """Plain-number parameters of a deck; the last definition wins, as in ngspice."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"deck {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
                try:
                    found[name.lower()] = number(value)
                except MeasurementError:
                    pass
    return found


def need(values, *names, where="deck"):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{where} gives no {', '.join(missing)}")
    return [values[name] for name in names]


def log_values(path):
    """Every 'name = number' line of an ngspice log; a name printed twice must print the same value."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"log {path} is missing")
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", path.read_text(errors="replace")):
        value = float(value)
        if name in found and abs(found[name] - value) > 1e-9 * max(1.0, abs(value)):
            raise MeasurementError(f"{path} prints {name} as {found[name]} and {value}")
        found[name] = value
    return found
