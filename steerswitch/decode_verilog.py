# =============================================================================
# decode_verilog.py    structural Verilog of ip/decode.spice
# =============================================================================

import argparse
import os
import re
import sys
from pathlib import Path

from steerswitch import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "ip" / "decode.spice"
POWER_PINS = ("VPWR", "VGND", "VPB", "VNB")


class NetlistError(MeasurementError):
    """Raised for a line, cell or net that the conversion cannot take."""


# -----------------------------------------------------------------------------
# Kit cells
# -----------------------------------------------------------------------------
def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"


def cell_pin_orders(spice_text):
    orders = {}
    for line in spice_text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            orders[match.group(1).lower()] = match.group(2).split()
    return orders


def cell_outputs(verilog_text):
    outputs = {}
    for match in re.finditer(r"module\s+(\w+)\s*\((.*?)endmodule", verilog_text, re.DOTALL):
        outputs[match.group(1).lower()] = set(re.findall(r"^\s*output\s+(\w+)\s*;", match.group(2), re.MULTILINE))
    return outputs


def read_kit():
    folder = kit_folder()
    spice = folder / "spice" / "sky130_fd_sc_hd.spice"
    verilog = folder / "verilog" / "sky130_fd_sc_hd__blackbox_pp.v"
    for path in (spice, verilog):
        if not path.is_file():
            raise NetlistError(f"missing {path}")
    return cell_pin_orders(spice.read_text()), cell_outputs(verilog.read_text())


# -----------------------------------------------------------------------------
# SPICE netlist
# -----------------------------------------------------------------------------
def logical_lines(text):
    """Lines with continuations joined, as (line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))
    return lines


def parse(text, orders, outputs, top="decode"):
    # ngspice folds case, so every name is taken in lower case.
    ports = None
    instances = []
    ended = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        words = line.lower().split()
        if ended:
            raise NetlistError(f"line {number}: text after .ends")
        if words[0] == ".subckt":
            if ports is not None:
                raise NetlistError(f"line {number}: second .subckt")
            if len(words) < 2 or words[1] != top:
                raise NetlistError(f"line {number}: expected .subckt {top}")
            ports = words[2:]
        elif words[0] == ".ends":
            if ports is None:
                raise NetlistError(f"line {number}: .ends before .subckt")
            ended = True
        elif words[0].startswith("x") and ports is not None:
            cell = words[-1]
            if cell not in orders or cell not in outputs:
                raise NetlistError(f"line {number}: {cell} is not a sky130_fd_sc_hd cell")
            nets = words[1:-1]
            if len(nets) != len(orders[cell]) or any("=" in net for net in nets):
                raise NetlistError(f"line {number}: {cell} takes {len(orders[cell])} nets")
            instances.append({"name": words[0], "cell": cell,
                              "pins": dict(zip(orders[cell], nets))})
        else:
            raise NetlistError(f"line {number}: cannot read '{line}'")
    if ports is None or not ended:
        raise NetlistError(f"no complete .subckt {top}")
    if not instances:
        raise NetlistError(f"{top} holds no cell")
    names = [instance["name"] for instance in instances]
    if len(set(names)) != len(names):
        raise NetlistError("two instances share a name")
    return ports, instances


# -----------------------------------------------------------------------------
# Verilog
# -----------------------------------------------------------------------------
def classify(ports, instances, outputs):
    supplies, signals, driven = set(), set(), set()
    for instance in instances:
        for pin, net in instance["pins"].items():
            (supplies if pin in POWER_PINS else signals).add(net)
            if pin in outputs[instance["cell"]]:
                driven.add(net)
    mixed = supplies & signals
    if mixed:
        raise NetlistError(f"net {sorted(mixed)[0]} is both supply and signal")
    return supplies, driven


def verilog(ports, instances, outputs, power_pins, source, name, top="decode"):
    supplies, driven = classify(ports, instances, outputs)
    kept = [port for port in ports if power_pins or port not in supplies]
    inner = sorted({net for instance in instances for pin, net in instance["pins"].items()
                    if net not in ports and (power_pins or pin not in POWER_PINS)})
    lines = [
        "// =============================================================================",
        f"// {name}    generated from {source} by steerswitch/decode_verilog.py",
        "// =============================================================================",
        "`timescale 1ns / 1ps",
        "",
        f"module {top} ({', '.join(kept)});",
    ]
    for port in kept:
        lines.append(f"    {'output' if port in driven else 'input '} {port};")
    for net in inner:
        lines.append(f"    wire {net};")
    lines.append("")
    width = max(len(instance["cell"]) for instance in instances)
    for instance in instances:
        pins = [f".{pin}({net})" for pin, net in instance["pins"].items()
                if power_pins or pin not in POWER_PINS]
        lines.append(f"    {instance['cell']:<{width}} {instance['name']} ({', '.join(pins)});")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def convert(spice_path, power_pins, name="decode.v"):
    orders, outputs = read_kit()
    ports, instances = parse(Path(spice_path).read_text(), orders, outputs)
    try:
        source = Path(spice_path).resolve().relative_to(ROOT)
    except ValueError:
        source = Path(spice_path).name
    return verilog(ports, instances, outputs, power_pins, source, name)


def main():
    parser = argparse.ArgumentParser(prog="python -m steerswitch.decode_verilog",
                                     description="structural Verilog of a decode SPICE netlist")
    parser.add_argument("output", type=Path)
    parser.add_argument("--spice", type=Path, default=SPICE)
    parser.add_argument("--power-pins", action="store_true")
    arguments = parser.parse_args()
    try:
        text = convert(arguments.spice, arguments.power_pins, arguments.output.name)
    except NetlistError as error:
        sys.exit(f"decode_verilog: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
