# =============================================================================
# deck.py    parameters and saved vectors of a bench deck
# =============================================================================
import re
from pathlib import Path

import numpy as np

from steerswitch import MeasurementError
from steerswitch.spice_data import read_columns

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
          "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.I)


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_deck(folder):
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasurementError(f"{path}: deck is missing")
    return path.read_text()


def parameters(deck):
    """Plain numeric .param values of a deck; expressions are left out."""
    values = {}
    for line in deck.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
            try:
                values[name] = spice_number(value)
            except MeasurementError:
                pass
    return values


def parameter(deck, name):
    values = parameters(deck)
    if name not in values:
        raise MeasurementError(f"deck sets no numeric .param {name}")
    return values[name]


def saved_vectors(deck, file_name):
    """Vector names of the wrdata line that writes `file_name` (templates like out_{$n}.txt match)."""
    for line in deck.splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0].lower() != "wrdata":
            continue
        pattern = re.escape(fields[1])
        pattern = re.sub(r"\\\{\\\$\w+\\\}", r"[^/]+", pattern)
        if re.fullmatch(pattern, file_name):
            return [field.lower() for field in fields[2:]]
    raise MeasurementError(f"no wrdata line in the deck writes {file_name}")


def load_vectors(folder, deck, file_name):
    """{vector: (time, value)} from a multi-vector wrdata file of a transient."""
    names = saved_vectors(deck, file_name)
    data = read_columns(Path(folder) / file_name, 2 * len(names))
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time[keep]) <= 0):
        raise MeasurementError(f"{file_name}: time does not rise")
    return {name: (time[keep], data[keep, 2 * index + 1]) for index, name in enumerate(names)}


def port_names(deck):
    """Port names by portnum, from the deck's port sources (node names upper-cased)."""
    ports = {}
    for line in deck.splitlines():
        fields = line.lower().split()
        if "portnum" in fields and fields[0].startswith("v"):
            number = int(fields[fields.index("portnum") + 1])
            ports[number] = fields[1].upper()
    if sorted(ports) != list(range(1, len(ports) + 1)) or not ports:
        raise MeasurementError(f"port numbers {sorted(ports)} are not 1..N")
    return [ports[number] for number in sorted(ports)]
