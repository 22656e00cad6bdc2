# =============================================================================
# netlist.py    device and capacitor lines of a SPICE subcircuit
# =============================================================================
import re
from pathlib import Path

from steerswitch import MeasurementError
from steerswitch.deck import spice_number

KIT_PREFIX = "sky130_fd_pr__"


def subckt_lines(text, name):
    """Logical lines inside `.subckt name`, continuations joined and comments dropped."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        head = line.lower().split()
        if head[:2] == [".subckt", name.lower()]:
            inside, found = True, True
            continue
        if inside and head[:1] == [".ends"]:
            return lines
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"subcircuit {name}: continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise MeasurementError(f"no subcircuit {name}" if not found else f"subcircuit {name} has no .ends")


def devices(lines):
    """Kit device instances as (name, nets, model, parameters) and capacitors as (a, b, farads)."""
    found, capacitors = [], []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise MeasurementError(f"unparsed capacitor: {line}")
            capacitors.append((fields[1], fields[2], spice_number(fields[3])))
        elif kind == "x":
            model_at = next((i for i, f in enumerate(fields) if f.startswith(KIT_PREFIX)), None)
            if model_at is None:
                raise MeasurementError(f"unparsed device line: {line}")
            parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(fields[model_at + 1:])))
            found.append((fields[0], fields[1:model_at], fields[model_at], parameters))
        else:
            raise MeasurementError(f"unparsed line: {line}")
    return found, capacitors


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist is missing")
    return devices(subckt_lines(path.read_text(), name))
