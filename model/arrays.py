#!/usr/bin/env python3
# =============================================================================
# arrays.py    admittances of the extracted core's devices at 2.44 GHz
# =============================================================================
"""Command bench of model/budget.toml: Y matrices of each device group in each mode."""

import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

FREQ = 2.44e9
OMEGA = 2 * 3.141592653589793 * FREQ

# Nets that the level above holds at a fixed potential
AC_GROUND = ("VSS", "VGTX", "VGRX", "VBRX", "VDD33")

# DC potential of every core net in each mode, in units of vdd
BIAS = {
    "tx": {"TX": 0, "ANT": 0, "RX": 0, "g1": 1, "g2": 0, "g3": 1, "d2": 1, "s2": 1,
           "PW1": 0, "PW2": 0, "DNW1": 1, "DNW2": 1,
           "VSS": 0, "VGTX": 1, "VGRX": 0, "VBRX": 1, "VDD33": 1},
    "rx": {"TX": 0, "ANT": 0, "RX": 0, "g1": 0, "g2": 1, "g3": 0, "d2": 0, "s2": 0,
           "PW1": 0, "PW2": 0, "DNW1": 1, "DNW2": 1,
           "VSS": 0, "VGTX": 0, "VGRX": 1, "VBRX": 0, "VDD33": 1},
}

GATE_LABELS = {"g1": "m1", "g2": "m2", "g3": "m3"}
WELL_NETS = ["PW1", "DNW1", "PW2", "DNW2"]
WELL_GROUPS = {"wells1": ["PW1", "DNW1"], "wells2": ["PW2", "DNW2"]}

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
set filetype=ascii
"""


# -----------------------------------------------------------------------------
# Extracted netlist
# -----------------------------------------------------------------------------
def core_instances(netlist):
    """Device lines of subcircuit sw_core as (nets, model, parameters)."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt sw_core"):
            inside = True
            continue
        if line.lower().startswith(".ends") and inside:
            break
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    if not lines:
        sys.exit(f"no subcircuit sw_core in {netlist}")

    devices = []
    for line in lines:
        if line[0] not in "Xx":
            continue
        fields = line.split()
        model_at = next((i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__")), None)
        if model_at is None:
            sys.exit(f"unparsed device line: {line}")
        devices.append((fields[1:model_at], fields[model_at], " ".join(fields[model_at + 1:])))
    return devices


def group_label(nets, model):
    """Name of the group a device belongs to, and its terminals that carry RF."""
    live = [n for n in nets if n not in AC_GROUND]
    if "nfet" in model:
        gate = nets[1]
        if gate not in GATE_LABELS:
            sys.exit(f"transistor with gate {gate} belongs to no switch")
        return GATE_LABELS[gate], live
    if "cap_mim" in model:
        return "mim_" + "_".join(nets[:2]), live
    if "res_" in model:
        return "res_" + "_".join(sorted(nets[:2])), live
    sys.exit(f"unknown device model {model}")


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
def write_deck(devices, header, folder):
    groups = defaultdict(list)
    terminals = {}
    for nets, model, params in devices:
        label, live = group_label(nets, model)
        groups[label].append((nets, model, params))
        terminals.setdefault(label, [])
        for net in live:
            if net not in terminals[label]:
                terminals[label].append(net)

    # Well junction cards of the level above, one group for each deep n-well
    terminals.update(WELL_GROUPS)

    lines = ["* device admittances of the extracted core", f".include {header}",
             f".include {Path.cwd() / 'ip/well_junctions.spice'}", ""]
    sources = []
    for mode, bias in BIAS.items():
        for net in bias:
            lines.append(f"vdc_{mode}_{net} dc_{mode}_{net} 0 dc {{{bias[net]}*vdd}}")
        for label, nets in terminals.items():
            for driven in nets:
                prefix = f"{label}_{mode}_{driven}"
                for net in nets:
                    name = f"v_{prefix}_{net}"
                    ac = " ac 1" if net == driven else ""
                    lines.append(f"{name} {prefix}_{net} 0 dc {{{bias[net]}*vdd}}{ac}")
                    sources.append((label, mode, driven, net, name))

                def node(net):
                    return f"{prefix}_{net}" if net in nets else f"dc_{mode}_{net}"

                if label in WELL_GROUPS:
                    lines.append(f"x_{prefix} {' '.join(node(n) for n in WELL_NETS)} "
                                 f"{node('VSS')} well_junctions")
                    continue
                for index, (dev_nets, model, params) in enumerate(groups[label]):
                    lines.append(f"x_{prefix}_{index} {' '.join(node(n) for n in dev_nets)} "
                                 f"{model} {params}")
        lines.append("")

    lines += [".control", "op", f"ac lin 1 {FREQ:g} {FREQ:g}", "write admittances.raw", ".endc",
              ".end", ""]
    (folder / "admittances.sp").write_text("\n".join(lines))
    return sources


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------
def read_raw(path):
    text = Path(path).read_text().splitlines()
    names, values, section = [], [], None
    for line in text:
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables" and line.strip():
            names.append(line.split()[1])
        elif section == "values" and line.strip():
            field = line.split()[-1]
            real, _, imag = field.partition(",")
            values.append(complex(float(real), float(imag)))
    if len(values) != len(names):
        sys.exit(f"{path}: {len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    devices = core_instances(os.environ["SIGNOFF_NETLIST"])
    sources = write_deck(devices, os.environ["SIGNOFF_HEADER"], folder)
    (folder / ".spiceinit").write_text(SPICE_INIT)

    run = subprocess.run(["ngspice", "-b", "admittances.sp"], cwd=folder,
                         capture_output=True, text=True)
    (folder / "admittances.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not (folder / "admittances.raw").is_file():
        sys.exit(f"ngspice failed, see {folder / 'admittances.log'}")
    raw = read_raw(folder / "admittances.raw")

    # Current into the group at each terminal, conductance in mS and susceptance in fF
    for label, mode, driven, net, name in sources:
        key = f"i({name.lower()})"
        if key not in raw:
            sys.exit(f"no current {key} in admittances.raw")
        y = -raw[key]
        stem = f"y_{label}_{mode}_{net}_{driven}"
        print(f"{stem}_ms = {y.real * 1e3:.9e}")
        print(f"{stem}_ff = {y.imag / OMEGA * 1e15:.9e}")


if __name__ == "__main__":
    main()
