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


def subckt_ports(text, name):
    for raw in text.splitlines():
        fields = raw.split()
        if [field.lower() for field in fields[:2]] == [".subckt", name.lower()]:
            return [field for field in fields[2:] if "=" not in field]
    raise MeasurementError(f"no subcircuit {name}")


def devices(text, name, mapping=None, prefix=""):
    """Kit device instances as (name, nets, model, parameters) and capacitors as (a, b, farads).

    Instances of other subcircuits in the same text are flattened, their inner
    nets named with the instance path.
    """
    mapping = mapping or {}

    def net(node):
        return mapping.get(node, prefix + node)

    found, capacitors = [], []
    for line in subckt_lines(text, name):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "c":
            if len(fields) < 4:
                raise MeasurementError(f"unparsed capacitor: {line}")
            capacitors.append((net(fields[1]), net(fields[2]), spice_number(fields[3])))
        elif kind != "x":
            raise MeasurementError(f"unparsed line: {line}")
        elif any(field.startswith(KIT_PREFIX) for field in fields):
            model_at = next(i for i, f in enumerate(fields) if f.startswith(KIT_PREFIX))
            parameters = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(fields[model_at + 1:])))
            found.append((prefix + fields[0], [net(node) for node in fields[1:model_at]], fields[model_at],
                          parameters))
        else:
            if any("=" in field for field in fields):
                raise MeasurementError(f"unparsed line, subcircuit parameters: {line}")
            child, nodes = fields[-1], fields[1:-1]
            ports = subckt_ports(text, child)
            if len(ports) != len(nodes):
                raise MeasurementError(f"{fields[0]}: {len(nodes)} nets for the {len(ports)} ports of {child}")
            inner = dict(zip(ports, (net(node) for node in nodes)))
            more, more_capacitors = devices(text, child, inner, f"{prefix}{fields[0]}.")
            found += more
            capacitors += more_capacitors
    return found, capacitors


def read_subckt(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: netlist is missing")
    return devices(path.read_text(), name)
