#!/usr/bin/env python3
# =============================================================================
# decode_netlist.py    Synthesise decode, write its SPICE netlist
# =============================================================================

import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "decode.sv"
OUTPUT = ROOT / "ip" / "decode.spice"

PORTS = ["txen", "rxen", "tx", "tx_n", "rx", "rx_n"]
SUPPLIES = {"VPWR": "VDD18", "VPB": "VDD18", "VGND": "VSS", "VNB": "VSS"}


def kit_paths():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = pdk / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = pdk / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            sys.exit(f"decode_netlist: missing {path}")
    return liberty, spice


def synthesise(liberty, work):
    # Size 1 cells are kept out so that every output swings the shifter
    # pull-down gates with a clean edge. insbuf gives tx its own buffer
    # instead of a wire from txen.
    netlist = work / "decode.json"
    script = (
        f"read_slang {RTL}; synth -top decode -flatten; "
        f"abc -liberty {liberty} -dont_use *_0 -dont_use *_1; opt_clean; "
        f"insbuf -buf sky130_fd_sc_hd__buf_2 A X; opt_clean; "
        f"write_json {netlist}"
    )
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("TERM", "dumb")
    subprocess.run(["yosys", "-q", "-p", script], check=True, env=environment, cwd=work)
    return json.loads(netlist.read_text())["modules"]["decode"]


def port_orders(spice):
    orders = {}
    for line in spice.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            orders[match.group(1)] = match.group(2).split()
    return orders


def net_names(module):
    names = {}
    for name in PORTS:
        bits = module["ports"][name]["bits"]
        names[bits[0]] = name
    return names


def write_spice(module, orders, output):
    names = net_names(module)

    def net(bit):
        if bit in ("0", "1"):
            sys.exit("decode_netlist: constant driver in the netlist")
        return names.setdefault(bit, f"n{bit}")

    lines = [
        "* =============================================================================",
        "* decode.spice    generated from rtl/decode.sv by scripts/decode_netlist.py",
        "* =============================================================================",
        "",
        f".subckt decode {' '.join(PORTS)} VDD18 VSS",
    ]
    for index, cell in enumerate(sorted(module["cells"].values(), key=lambda c: c["type"])):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"decode_netlist: {kind} is not a kit cell")
        pins = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                pins.append(SUPPLIES[pin])
            else:
                pins.append(net(cell["connections"][pin][0]))
        lines.append(f"x{index} {' '.join(pins)} {kind}")
    lines += [".ends decode", ""]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines))


def main():
    liberty, spice = kit_paths()
    with tempfile.TemporaryDirectory(dir="/tmp") as work:
        module = synthesise(liberty, Path(work))
    output = Path(sys.argv[1]).resolve() if len(sys.argv) > 1 else OUTPUT
    write_spice(module, port_orders(spice), output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
