#!/usr/bin/env python3
# =============================================================================
# decode_flow.py    ORFS place and route of decode, timed slow and fast
# =============================================================================

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from steerswitch import MeasurementError, decode_verilog, flow  # noqa: E402

DESIGN = ROOT / "flow" / "decode"
CORES = 2

# Liberty corner and its extraction rules. VDD18 spans 1.62 to 1.98 V and the
# temperature -40 to 85 C. The slow corners take the kit's ss at 1.60 V at
# both ends of temperature, because near 1.6 V the cold corner can be the
# slower one, as it is here. The fast corners take ff at 1.95 V, the highest
# the kit has, 30 mV short of the 1.98 V maximum.
CORNERS = {
    "ss_100C_1v60": "max",
    "ss_n40C_1v60": "max",
    "ff_n40C_1v95": "min",
    "ff_100C_1v95": "min",
}


def kit():
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    liberty = pdk / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    rules = pdk / "libs.tech" / "openlane"
    files = {corner: (liberty / f"sky130_fd_sc_hd__{corner}.lib",
                      rules / f"rules.openrcx.sky130A.{rc}.calibre")
             for corner, rc in CORNERS.items()}
    for paths in files.values():
        for path in paths:
            if not path.is_file():
                raise MeasurementError(f"missing {path}")
    return files


def run(command, log, environment):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}, see {log}")


def place_and_route(work, variant, environment):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise MeasurementError("FLOW_HOME does not hold the ORFS Makefile")
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder / "sky130hd" / "decode" / variant, ignore_errors=True)

    netlist = work / "decode.v"
    netlist.write_text(decode_verilog.convert(decode_verilog.SPICE, False, netlist.name))
    run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={variant}", f"DECODE_NETLIST={netlist}",
         f"NUM_CORES={CORES}", "finish"], work / f"{variant}_make.log", environment)


def time_corners(work, variant, environment):
    routed = work / "results" / "sky130hd" / "decode" / variant / "6_final.odb"
    reports = {}
    for corner, (liberty, rules) in kit().items():
        out = work / "sta" / variant / corner
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        corner_environment = dict(environment, DECODE_ODB=str(routed), DECODE_LIB=str(liberty),
                                  DECODE_RULES=str(rules), DECODE_SDC=str(DESIGN / "decode.sdc"),
                                  DECODE_OUT=str(out))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "sta.tcl")],
            out / "sta.log", corner_environment)
        reports[corner] = {name: read(out / f"{name}.rpt") for name in ("setup", "hold")}
    return reports, read(work / "sta" / variant / next(iter(CORNERS)) / "cells.txt")


def read(path):
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    return path.read_text()


def figures(work, variant, reports, cells):
    orders, outputs = decode_verilog.read_kit()
    ports, instances = decode_verilog.parse(decode_verilog.SPICE.read_text(), orders, outputs)
    changed = flow.differences(ports, instances, *flow.routed_netlist(cells))
    if changed:
        raise MeasurementError("the routed netlist is not ip/decode.spice:\n  " + "\n  ".join(changed))

    endpoints = [port for port in ports if any(
        instance["pins"].get(pin) == port for instance in instances for pin in outputs[instance["cell"]])]
    values = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        for corner, report in reports.items():
            values[f"{check}_slack_{corner}_ns"] = flow.worst_slack({corner: report[check]}, kind, endpoints)
        values[f"{check}_slack_ns"] = flow.worst_slack(
            {corner: report[check] for corner, report in reports.items()}, kind, endpoints)

    base = f"sky130hd/decode/{variant}"
    values["drc_violations"] = flow.drc_violations(read(work / "reports" / base / "5_route_drc.rpt"),
                                                   read(work / "logs" / base / "5_2_route.json"))
    return values


def main():
    parser = argparse.ArgumentParser(description="place, route and time decode")
    parser.add_argument("--share-ns", type=float, help="decode's share of the chain budget")
    parser.add_argument("--skew-ns", type=float, help="bound on the skew of each output pair")
    parser.add_argument("--variant", default="base", help="ORFS flow variant, one build folder each")
    arguments = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decode_flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TMPDIR="/tmp")
    if arguments.share_ns is not None:
        environment["DECODE_SHARE_NS"] = str(arguments.share_ns)
    if arguments.skew_ns is not None:
        environment["DECODE_SKEW_NS"] = str(arguments.skew_ns)

    try:
        for tool in ("make", "openroad"):
            if shutil.which(tool) is None:
                raise MeasurementError(f"missing tool: {tool}")
        place_and_route(work, arguments.variant, environment)
        reports, cells = time_corners(work, arguments.variant, environment)
        values = figures(work, arguments.variant, reports, cells)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
