# =============================================================================
# flow.py    timing, routing and netlist reports of the routed decode
# =============================================================================
import json
import re

from steerswitch import MeasurementError
from steerswitch.decode_verilog import POWER_PINS

PHYSICAL_CELLS = ("sky130_fd_sc_hd__tapvpwrvgnd_", "sky130_fd_sc_hd__fill_",
                  "sky130_fd_sc_hd__decap_", "sky130_ef_sc_hd__decap_")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
POWER = "@power"
GROUND = "@ground"


# -----------------------------------------------------------------------------
# Timing reports
# -----------------------------------------------------------------------------
def paths(text, kind):
    """Endpoint and slack of each path in an OpenSTA report_checks report."""
    found = []
    for block in re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]:
        endpoint = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        path_type = re.search(r"^Path Type: (\S+)", block, re.MULTILINE)
        slacks = [SLACK.match(line) for line in block.splitlines() if "slack (" in line]
        if not endpoint or not path_type or len(slacks) != 1 or slacks[0] is None:
            raise MeasurementError(f"cannot read the path to {endpoint.group(1) if endpoint else '?'}")
        if path_type.group(1) != kind:
            raise MeasurementError(f"path to {endpoint.group(1)} is of type {path_type.group(1)}, not {kind}")
        slack = float(slacks[0].group(1))
        if (slack < 0) != (slacks[0].group(2) == "VIOLATED"):
            raise MeasurementError(f"slack {slack} to {endpoint.group(1)} disagrees with its verdict")
        found.append((endpoint.group(1), slack))
    if not found:
        raise MeasurementError(f"no {kind} path in the report")
    return found


def worst_slack(reports, kind, endpoints):
    """Worst slack over the corners' reports, each of which must time every endpoint."""
    if not reports:
        raise MeasurementError("no corner was timed")
    worst = None
    for corner, text in reports.items():
        timed = paths(text, kind)
        missing = set(endpoints) - {endpoint for endpoint, _ in timed}
        if missing:
            raise MeasurementError(f"{corner}: no {kind} path to {', '.join(sorted(missing))}")
        corner_worst = min(slack for _, slack in timed)
        worst = corner_worst if worst is None else min(worst, corner_worst)
    return worst


# -----------------------------------------------------------------------------
# Routing violations
# -----------------------------------------------------------------------------
def drc_violations(report_text, metrics_text):
    """Violations after detailed route, from its report and its metrics, which must agree."""
    listed = sum(1 for line in report_text.splitlines() if re.match(r"^\s*violation type:", line))
    try:
        counted = json.loads(metrics_text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"route metrics lack the violation count ({error})") from None
    if not isinstance(counted, int) or counted != listed:
        raise MeasurementError(f"route metrics count {counted} violations, the report lists {listed}")
    return listed


# -----------------------------------------------------------------------------
# Routed netlist against ip/decode.spice
# -----------------------------------------------------------------------------
def routed_netlist(text):
    """Ports and cells of the routed block as dumped by sta.tcl."""
    ports, cells = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "port" and len(words) == 4:
            ports[words[1].lower()] = words[3]
        elif words[0] == "cell" and len(words) >= 3:
            pins = {}
            for word in words[3:]:
                match = re.fullmatch(r"(\w+)=(\S+):(SIGNAL|POWER|GROUND|CLOCK)", word)
                if not match:
                    raise MeasurementError(f"routed netlist line {number}: cannot read '{word}'")
                pin, net, kind = match.groups()
                pins[pin] = {"POWER": POWER, "GROUND": GROUND}.get(kind, net.lower())
            cells[words[1].lower()] = (words[2].lower(), pins)
        else:
            raise MeasurementError(f"routed netlist line {number}: cannot read '{line}'")
    if not cells:
        raise MeasurementError("routed netlist holds no cell")
    return ports, cells


def supply_names(ports, instances):
    names = {}
    for instance in instances:
        for pin, net in instance["pins"].items():
            if pin in POWER_PINS and net in ports:
                role = POWER if pin in ("VPWR", "VPB") else GROUND
                if names.setdefault(net, role) != role:
                    raise MeasurementError(f"{net} feeds both power and ground pins")
    return names


def differences(ports, instances, routed_ports, routed_cells):
    """Every way the routed cells and connections differ from the SPICE netlist."""
    supplies = supply_names(ports, instances)
    found = []
    signal_ports = {port for port in ports if port not in supplies}
    routed_signals = {port for port, kind in routed_ports.items() if kind == "SIGNAL"}
    if signal_ports != routed_signals:
        found.append(f"ports differ: {sorted(signal_ports)} against {sorted(routed_signals)}")
    expected = {instance["name"]: instance for instance in instances}
    for name, instance in expected.items():
        if name not in routed_cells:
            found.append(f"{name} ({instance['cell']}) is not in the routed block")
            continue
        cell, pins = routed_cells[name]
        if cell != instance["cell"]:
            found.append(f"{name} is {cell}, not {instance['cell']}")
            continue
        want = {pin: supplies.get(net, net) for pin, net in instance["pins"].items()}
        for pin in sorted(set(want) | set(pins)):
            if want.get(pin) != pins.get(pin):
                found.append(f"{name}/{pin} is on {pins.get(pin)}, not {want.get(pin)}")
    for name, (cell, _) in routed_cells.items():
        if name not in expected and not cell.startswith(PHYSICAL_CELLS):
            found.append(f"{name} ({cell}) was added by the flow")
    return found
