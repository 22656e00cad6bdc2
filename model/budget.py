#!/usr/bin/env python3
# =============================================================================
# budget.py    loss and settling budget of the extracted switch core
# =============================================================================
"""Loss shares at 2.44 GHz on the extracted core, bias time constants and replica waits."""

import argparse
import ast
import math
import operator
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "fs_cold", "ff_hot"]
MODES = ("tx", "rx")

EXTRACTED = ROOT / "build/extracted/sw_core.spice"
CONFIG = ROOT / "signoff/steerswitch.toml"
TOP = ROOT / "ip/steerswitch.spice"
TANK = ROOT / "ip/tank_ind.spice"
DRAWING = ROOT / "scripts/draw_core.py"
WELLS = ROOT / "ip/well_junctions.spice"

# Largest difference allowed between the budget's totals and the sparams bench
AGREEMENT_DB = 0.1

FREQ = 2.44e9
OMEGA = 2 * math.pi * FREQ
Z0 = 50.0
FF = 1e-15

# Nets held at a fixed potential by the level above
AC_GROUND = {"VSS", "VGTX", "VGRX", "VBRX", "VDD33"}

# Top-level nets as the network names them
TOP_NETS = {"ANT": "ANT_pad", "TX": "TX_pad", "RX": "RX_pad",
            "ant_core": "ANT", "tx_core": "TX", "rx_core": "RX", "VSS": "VSS"}

# Device groups as model/arrays.py names them
GROUPS = {
    "m1": "M1", "m2": "M2", "m3": "M3",
    "mim_ANT_d2": "C1", "mim_RX_s2": "C2", "mim_g2_d2": "Cbal",
    "res_VGTX_g1": "Rg1", "res_PW1_VSS": "Rb1", "res_DNW1_VDD33": "Rd1",
    "res_VBRX_d2": "Rs1", "res_VBRX_s2": "Rs2", "res_VGRX_g2": "Rg2",
    "res_PW2_VSS": "Rb2", "res_DNW2_VDD33": "Rd2", "res_VBRX_g3": "Rg3",
    "wells1": "M1 well cards", "wells2": "M2 well cards",
}

# Loss shares: which elements dissipate into which row
TX_SHARES = {
    "Ron1":                     ["M1"],
    "RX branch loading ANT":    ["M2", "M3", "C1", "C2", "Cbal", "Rs1", "Rs2", "Rg2", "Rb2",
                                 "Rd2", "Rg3", "M2 well cards", "port RX"],
    "M1 wells and bias R":      ["M1 well cards", "Rg1", "Rb1", "Rd1"],
    "Ld across M1":             ["tank"],
    "Le":                       ["Le"],
    "port wiring":              ["pad TX", "pad ANT", "pad RX"],
}
RX_SHARES = {
    "Ron2":                     ["M2", "Cbal"],
    "C1 and C2":                ["C1", "C2"],
    "tank and M1":              ["tank", "M1", "M1 well cards", "Rg1", "Rb1", "Rd1", "port TX"],
    "Rs1, Rs2, M3 off":         ["Rs1", "Rs2", "M3", "Rg3"],
    "M2 gate and wells":        ["Rg2", "Rb2", "Rd2", "M2 well cards"],
    "Le":                       ["Le"],
    "port wiring":              ["pad TX", "pad ANT", "pad RX"],
}

FIGURES = [
    "ron_w_ohm_um", "cg_on_w_ff_um", "cg_off_w_ff_um", "cj_pw_w_ff_um", "ron_rx_w_ohm_um",
    "pw2dn_area_ff_um2", "pw2dn_perim_ff_um", "ps2dn_area_ff_um2", "ps2dn_perim_ff_um",
    "hpo_ohm_per_um", "hpo_head_ohm", "mim_area_ff_um2", "mim_perim_ff_um",
]


# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------
def bench_figures(config, bench, corner):
    """The figures that `signoff sim` prints for one bench at one corner."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = run.stdout + run.stderr
    if run.returncode != 0 or "Error" in text:
        sys.exit(f"{bench} failed at {corner}:\n{text}")

    line = next((l for l in text.splitlines() if l.startswith(f"{bench} {corner}:")), None)
    if line is None:
        sys.exit(f"{bench} printed no figures at {corner}:\n{text}")

    # The summary line is cut short, so a long list is read from the run's own log.
    if " and " in line.rsplit(",", 1)[-1]:
        log = ROOT / f"build/signoff/{Path(config).stem}.sim.{bench}/spec/{bench}/{corner}/command.log"
        if not log.is_file():
            sys.exit(f"{bench} at {corner}: no log {log}")
        items = [l for l in log.read_text().splitlines() if "=" in l]
    else:
        items = line.split(":", 1)[1].split(",")

    table = {}
    for item in items:
        name, _, value = item.strip().partition("=")
        if not re.fullmatch(r"[-+]?[0-9.]+([eE][-+]?[0-9]+)?", value.strip()):
            sys.exit(f"{bench} at {corner}: unparsed figure {item!r}")
        table[name.strip()] = float(value)
    return table


def require(table, names, where):
    missing = [name for name in names if name not in table]
    if missing:
        sys.exit(f"{where}: missing {', '.join(missing)}")


def device_table(corner):
    table = bench_figures("signoff/steerswitch.toml", "devtable", corner)
    require(table, FIGURES, f"devtable at {corner}")
    return table


def admittances(corner):
    """Admittance matrix of each device group in each mode, in siemens."""
    table = bench_figures("model/budget.toml", "arrays", corner)
    found = {}
    for name, value in table.items():
        match = re.fullmatch(r"y_(\w+)_(tx|rx)_(\w+?)_(\w+?)_(ms|ff)", name)
        if not match:
            sys.exit(f"arrays at {corner}: unparsed figure {name}")
        group, mode, to_net, from_net, part = match.groups()
        entry = found.setdefault((group, mode), {}).setdefault((to_net, from_net), 0j)
        found[group, mode][to_net, from_net] = entry + (value * 1e-3 if part == "ms"
                                                         else 1j * OMEGA * value * FF)

    groups = {}
    for (group, mode), entries in found.items():
        if group not in GROUPS:
            sys.exit(f"arrays at {corner}: unknown device group {group}")
        nets = sorted({net for pair in entries for net in pair})
        matrix = np.array([[entries.get((a, b), np.nan) for b in nets] for a in nets])
        if np.isnan(matrix).any():
            sys.exit(f"arrays at {corner}: {group} in {mode} mode misses entries")
        groups[GROUPS[group], mode] = (nets, matrix)
    missing = [f"{g} {m}" for g in GROUPS.values() for m in MODES if (g, m) not in groups]
    if missing:
        sys.exit(f"arrays at {corner}: missing {', '.join(missing)}")
    return groups


def interlock_wait(corner):
    """Replica waits on whole edges, from the interlock_wait bench."""
    table = bench_figures("signoff/steerswitch.toml", "interlock_wait", corner)
    rows = {}
    for case, leaving, entering, label in (("tx_rx", "m1", "m2", "TX to RX"),
                                           ("rx_tx", "m2", "m1", "RX to TX")):
        names = [f"{case}_{leaving}_off_ns", f"{case}_{entering}_gate_on_ns"]
        require(table, names, f"interlock_wait at {corner}")
        off, on = (table[name] for name in names)
        rows[f"{label}: {leaving.upper()} off, ns"] = off
        rows[f"{label}: {entering.upper()} gate on, ns"] = on
        rows[f"{label}: ratio"] = on / off
    return rows


# -----------------------------------------------------------------------------
# Drawn core and the level above
# -----------------------------------------------------------------------------
def extract():
    run = subprocess.run(["signoff", "extract", "signoff/sw_core.toml", "sw_core"], cwd=ROOT,
                         capture_output=True, text=True)
    if run.returncode != 0 or not EXTRACTED.is_file():
        sys.exit(f"extraction failed:\n{run.stdout}{run.stderr}")


def spice_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        sys.exit(f"unparsed value {text!r}")
    number = float(match.group(1))
    return number * (1e6 if match.group(2) == "meg" else scale.get(match.group(2), 1))


def core_netlist():
    """Wiring capacitors, MIM units, resistor lengths and widths of the extracted core."""
    wiring, mims, resistors, widths = [], {}, {}, {}
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Cc":
            wiring.append((fields[1], fields[2], spice_value(fields[3])))
            continue
        if fields[0][0] not in "Xx":
            sys.exit(f"{EXTRACTED}: unparsed line {line}")
        params = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line))
        if "cap_mim" in line:
            key = (fields[1], fields[2])
            mims.setdefault(key, []).append((float(params["w"]), float(params["l"])))
        elif "res_" in line:
            resistors[tuple(sorted(fields[1:3]))] = float(params["l"])
        elif "nfet" in line:
            widths[fields[2]] = widths.get(fields[2], 0) + float(params["w"])
    if not wiring or not mims or not resistors or not widths:
        sys.exit(f"{EXTRACTED}: no wiring, MIM, resistor or transistor found")
    return wiring, mims, resistors, widths


def pad_runs():
    """Series resistance and shunt capacitance of each pad-side run, from the top level."""
    text = TOP.read_text()
    runs = {}
    for port, core in (("TX", "tx_core"), ("ANT", "ant_core"), ("RX", "rx_core")):
        r = re.search(rf"^rw_{port.lower()}\s+{port}\s+{core}\s+(\S+)", text, re.M)
        c = re.search(rf"^cw_{port.lower()}\s+{core}\s+VSS\s+(\S+)", text, re.M)
        if not r or not c:
            sys.exit(f"{TOP}: no pad run for {port}")
        runs[port] = (spice_value(r.group(1)), spice_value(c.group(1)))
    return runs


def tank_values():
    text = TANK.read_text()
    ld = re.search(r"\.param\s+ld\s*=\s*(\S+)", text)
    q = re.search(r"\.param\s+rs\s*=\s*\{2\*3\.14159265\*2\.44e9\*ld/([0-9.]+)\}", text)
    if not ld or not q:
        sys.exit(f"{TANK}: no ld or rs parameter")
    return spice_value(ld.group(1)), float(q.group(1))


def drawn_wells():
    """Drawn area and perimeter of each well junction card."""
    wells = {}
    for name, area, perim in re.findall(r"^(x\w+)\s.*area=([0-9.]+)\s+perim=([0-9.]+)",
                                        WELLS.read_text(), re.M):
        wells[name] = (float(area), float(perim))
    needed = ["xdpw1", "xdps1", "xdpw2", "xdps2"]
    if any(name not in wells for name in needed):
        sys.exit(f"{WELLS}: missing one of {', '.join(needed)}")
    return wells


# -----------------------------------------------------------------------------
# Le, the kit's inductor at ANT
# -----------------------------------------------------------------------------
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
FUNCTIONS = {"max": max, "min": min, "abs": abs, "sqrt": math.sqrt}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[fpnumk])?(?![\w.])", re.I)


def spice_expression(text, temperature=None):
    """A SPICE value or brace expression of numbers, +-*/, max, min, abs, sqrt and temper."""
    source = text.strip()
    if source[:1] + source[-1:] in ("''", "{}"):
        source = source[1:-1]

    def number(match):
        mantissa, exponent, suffix = match.groups()
        value = float(mantissa + (exponent or "")) * SCALE.get((suffix or "").lower(), 1)
        return repr(value)

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return walk(node.operand) * (-1 if isinstance(node.op, ast.USub) else 1)
        if isinstance(node, ast.Name) and node.id.lower() == "temper" and temperature is not None:
            return float(temperature)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and node.args and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*(walk(a) for a in node.args)))
        sys.exit(f"unparsed expression {text!r}")

    try:
        tree = ast.parse(NUMBER.sub(number, source), mode="eval")
    except SyntaxError:
        sys.exit(f"unparsed expression {text!r}")
    return walk(tree.body)


def spice_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, name, where):
    """Pins and body lines of one .subckt."""
    pins, body = None, []
    for line in spice_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            pins = fields[2:]
        elif pins is not None and fields[0].lower() == ".ends":
            return pins, body
        elif pins is not None:
            body.append(line)
    sys.exit(f"{where}: no subcircuit {name}")


def passive(line, where, temperature):
    """Kind, nets and value of one R, C or L line."""
    match = re.fullmatch(r"([RrCcLl]\w*)\s+(\S+)\s+(\S+)\s+(?:[rcl]\s*=\s*)?('[^']*'|\{[^}]*\}|\S+)",
                         line.strip(), re.I)
    if not match:
        sys.exit(f"{where}: unparsed line {line}")
    name, a, b, value = match.groups()
    value = spice_expression(value, temperature)
    if value <= 0:
        sys.exit(f"{where}: {name} is not positive")
    return name[0].upper(), a, b, value


def corner_temperatures(config=CONFIG):
    """Temperature of each corner, through the configuration's includes."""
    temperatures, files = {}, [Path(config)]
    while files:
        path = files.pop()
        if not path.is_file():
            sys.exit(f"no configuration {path}")
        data = tomllib.loads(path.read_text())
        included = data.get("include", [])
        files += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for corner in data.get("corner", []):
            temperatures[corner["name"]] = float(corner["temp"])
    missing = [c for c in CORNERS if c not in temperatures]
    if missing:
        sys.exit(f"{config}: no temperature for {', '.join(missing)}")
    return temperatures


def card_files(config=CONFIG):
    files = tomllib.loads(Path(config).read_text()).get("spice", {}).get("include", [])
    return [Path(os.path.expandvars(name)) for name in files]


def le_branches(top_text, cards, temperature):
    """Every branch of the kit inductor at the top level and of what hangs on its own nets.

    The card comes from the configuration's [spice] include files. Its nets
    are prefixed with the instance name, the instance's own nets (le_rise,
    le_ct) keep their names and the IP's nets take the network's names.
    """
    lines = subcircuit(top_text, "steerswitch", TOP)[1]
    found = [line for line in lines if line[0] in "Xx"
             and any(f.startswith("sky130_fd_pr__ind_") for f in line.split())]
    if len(found) != 1:
        sys.exit(f"{TOP}: {len(found)} kit inductors at the top level, one expected")
    fields = found[0].split()
    model_at = next(i for i, f in enumerate(fields) if f.startswith("sky130_fd_pr__ind_"))
    instance, nets, model = fields[0], fields[1:model_at], fields[model_at]
    if fields[model_at + 1:]:
        sys.exit(f"{TOP}: unparsed parameters on {instance}")

    texts = []
    for path in cards:
        if not path.is_file():
            sys.exit(f"no inductor card {path}")
        text = path.read_text()
        if re.search(rf"^\s*\.subckt\s+{re.escape(model)}\s", text, re.M | re.I):
            texts.append((path, text))
    if len(texts) != 1:
        sys.exit(f"{len(texts)} include files define {model}, one expected")
    path, text = texts[0]
    pins, body = subcircuit(text, model, path)
    if len(pins) != len(nets):
        sys.exit(f"{TOP}: {instance} has {len(nets)} nets, {model} {len(pins)} pins")

    # Card elements, pins on the instance's nets
    own = {net for net in nets if net not in TOP_NETS}
    rename = dict(zip(pins, nets))
    branches = []
    for line in body:
        kind, a, b, value = passive(line, path, temperature)
        branches.append((kind, *(rename.get(n, f"{instance}.{n}") for n in (a, b)), value))

    # Elements of the top level on the instance's own nets
    for line in lines:
        if line is found[0] or not own & set(line.split()):
            continue
        if line[0] not in "RrCcLl":
            sys.exit(f"{TOP}: unparsed element on {instance}'s nets: {line}")
        kind, a, b, value = passive(line, TOP, temperature)
        for net in (a, b):
            if net not in own and net not in TOP_NETS:
                sys.exit(f"{TOP}: {line.split()[0]} ties {instance} to {net}, which the network lacks")
        branches.append((kind, a, b, value))
    return [(kind, TOP_NETS.get(a, a), TOP_NETS.get(b, b), value)
            for kind, a, b, value in branches]


def reduce_branches(branches, omega=OMEGA):
    """Admittance matrix at 2.44 GHz over the network's own live nets, inner nets eliminated."""
    nets = sorted({n for _, a, b, _ in branches for n in (a, b)} - AC_GROUND)
    outer = [n for n in nets if n in TOP_NETS.values()]
    inner = [n for n in nets if n not in outer]
    if not outer:
        sys.exit("the inductor touches no net of the network")
    order = outer + inner
    index = {net: i for i, net in enumerate(order)}
    y = np.zeros((len(order), len(order)), complex)
    for kind, a, b, value in branches:
        admittance = {"R": 1 / value, "C": 1j * omega * value, "L": 1 / (1j * omega * value)}[kind]
        live = [index[n] for n in (a, b) if n in index]
        for i in live:
            y[i, i] += admittance
        if len(live) == 2:
            y[live[0], live[1]] -= admittance
            y[live[1], live[0]] -= admittance
    k = len(outer)
    try:
        inner_solved = np.linalg.solve(y[k:, k:], y[k:, :k]) if inner else np.zeros((0, k))
    except np.linalg.LinAlgError:
        sys.exit("the inductor card has an inner net with no path")
    return outer, y[:k, :k] - y[:k, k:] @ inner_solved


def le_at(temperature, top=TOP, config=CONFIG):
    return reduce_branches(le_branches(Path(top).read_text(), card_files(config), temperature))


# -----------------------------------------------------------------------------
# Closed form of Le
# -----------------------------------------------------------------------------
def mismatch_db(y):
    """Mismatch loss of a port whose admittance, normalised to 1/Z0, is y."""
    return 10 * math.log10(abs(1 + y) ** 2 / (4 * y.real))


def shunt_closed_form(y_le, y_port):
    """Le as Rp = Q·ωL in parallel with L across the port.

    y_le is Le's one-port admittance and y_port the admittance that the port
    shows without it, both in siemens. The shunt loss is the power that Rp
    takes on a matched line, 10·log(1 + Z0/Rp). Its small reflection belongs
    to the mismatch removed, the port's mismatch before less after Rp and the
    susceptance 1/(ωL) are put across it.
    """
    z = 1 / y_le
    if z.imag <= 0 or z.real <= 0:
        sys.exit(f"Le is not a lossy inductor at {FREQ / 1e9:g} GHz: {z:.3f} ohm")
    inductance, q = z.imag / OMEGA, z.imag / z.real
    rp = q * OMEGA * inductance
    b_le = 1 / (OMEGA * inductance)
    y = Z0 * y_port
    return {
        "L": inductance, "Q": q, "Rp": rp, "B": b_le, "port B": y_port.imag,
        "shunt loss": 10 * math.log10(1 + Z0 / rp),
        "mismatch removed": mismatch_db(y) - mismatch_db(y + Z0 / rp - 1j * Z0 * b_le),
    }


# -----------------------------------------------------------------------------
# Network at 2.44 GHz
# -----------------------------------------------------------------------------
class Network:
    def __init__(self):
        self.nodes = {}
        self.elements = []       # name, nets, admittance matrix

    def index(self, net):
        return self.nodes.setdefault(net, len(self.nodes))

    def add(self, name, nets, matrix):
        for net in nets:
            if net not in AC_GROUND:
                self.index(net)
        self.elements.append((name, list(nets), np.asarray(matrix, complex)))

    def branch(self, name, a, b, y):
        self.add(name, [a, b], [[y, -y], [-y, y]])

    def matrix(self):
        size = len(self.nodes)
        y = np.zeros((size, size), complex)
        for _, nets, m in self.elements:
            live = [(i, self.nodes[n]) for i, n in enumerate(nets) if n not in AC_GROUND]
            for i, row in live:
                for j, col in live:
                    y[row, col] += m[i, j]
        return y

    def drive(self, ports, source):
        """Node voltages with every port in Z0 and an incident wave of 1 at `source`."""
        y = self.matrix()
        current = np.zeros(len(self.nodes), complex)
        for port in ports:
            y[self.nodes[port], self.nodes[port]] += 1 / Z0
        current[self.nodes[source]] = 2 / Z0
        return np.linalg.solve(y, current)

    def absorbed(self, voltages):
        """Power each element takes, as a share of the incident power."""
        shares = {}
        for name, nets, m in self.elements:
            v = np.array([0 if n in AC_GROUND else voltages[self.nodes[n]] for n in nets])
            shares[name] = shares.get(name, 0) + Z0 * float(np.real(np.vdot(v, m @ v)))
        return shares


# The core's device groups come from model/arrays.py, every capacitor from Magic, the
# tank from tank_ind.spice, the pad-side runs from steerswitch.spice and Le from the
# kit's card.
def build(mode, groups, wiring, pads, tank, le, change=None, with_wiring=True):
    """The core in one mode with the pads, the tank, Le and the wiring, sizes scaled by `change`."""
    change = change or {}
    drawn = change.get("drawn", {})
    m3, c1, c2 = (change[key] / drawn[key] if key in change else 1.0
                  for key in ("m3_groups", "c1_units", "c2_units"))
    rs = change.get("rs_scale", 1.0)

    scale = {"M3": m3, "C1": c1, "C2": c2, "Rs1": 1 / rs, "Rs2": 1 / rs}
    net = Network()
    for (name, group_mode), (nets, matrix) in groups.items():
        if group_mode == mode:
            net.add(name, nets, matrix * scale.get(name, 1.0))

    # Magic's capacitors; plate terms follow the unit count, M3's gate wiring its groups
    if with_wiring:
        for a, b, c in wiring:
            pair = {a, b}
            if pair == {"ANT", "d2"} or pair == {"d2", "VSS"}:
                c *= c1
            elif pair == {"RX", "s2"} or pair == {"s2", "VSS"}:
                c *= c2
            elif "g3" in pair:
                c *= m3
            if change.get("c1_flip") and pair == {"d2", "VSS"}:
                a, b = "ANT", "VSS"
            if change.get("c2_flip") and pair == {"s2", "VSS"}:
                a, b = "RX", "VSS"
            net.branch("wiring", a, b, 1j * OMEGA * c)

    ld, q = tank
    ld = change.get("ld", ld)
    net.branch("tank", "TX", "ANT", 1 / (OMEGA * ld / q + 1j * OMEGA * ld))
    for port, (r, c) in pads.items():
        net.branch(f"pad {port}", f"{port}_pad", port, 1 / r)
        net.branch("pad wiring", port, "VSS", 1j * OMEGA * c)
    if le is not None:
        net.add("Le", *le)
    return net


PORTS = ["TX_pad", "ANT_pad", "RX_pad"]


def through(net, ports, source, load):
    """Loss, reflection and absorbed shares from `source` to `load`, every port in Z0."""
    v = net.drive(ports, source)
    s_in = v[net.nodes[source]] - 1
    s_through = v[net.nodes[load]]
    return {
        "loss": -20 * math.log10(abs(s_through)),
        "return": -20 * math.log10(abs(s_in)),
        "reflected": abs(s_in) ** 2,
        "delivered": abs(s_through) ** 2,
        "shares": net.absorbed(v),
        "z_in": Z0 * (1 + s_in) / (1 - s_in),
        "voltages": v,
    }


def port_admittance(net, ports, port):
    """Admittance that a port shows with the others in Z0, in siemens."""
    s = net.drive(ports, port)[net.nodes[port]] - 1
    return (1 - s) / (1 + s) / Z0


def solve(mode, groups, wiring, pads, tank, le, change=None, with_wiring=True):
    """S-parameter figures in dB and the absorbed power shares of the selected path."""
    net = build(mode, groups, wiring, pads, tank, le, change, with_wiring)
    source, load, other = (("TX_pad", "ANT_pad", "RX_pad") if mode == "tx"
                           else ("ANT_pad", "RX_pad", "TX_pad"))
    result = through(net, PORTS, source, load)
    v = result.pop("voltages")
    result["shares"][f"port {other.split('_')[0]}"] = abs(v[net.nodes[other]]) ** 2

    # Isolation to RX with TX driven, in both modes
    v_tx = net.drive(PORTS, "TX_pad") if mode == "rx" else v
    result["iso"] = -20 * math.log10(abs(v_tx[net.nodes["RX_pad"]]))

    # Port return loss at RX, and what ANT shows
    v_rx = net.drive(PORTS, "RX_pad")
    result["rx_port_return"] = -20 * math.log10(abs(v_rx[net.nodes["RX_pad"]] - 1))
    result["y_ant"] = port_admittance(net, PORTS, "ANT_pad")
    return result


def loss_shares(result, rows, port):
    """Mismatch from the reflection at the driven port, the rest split by absorbed power."""
    mismatch = -10 * math.log10(1 - result["reflected"])
    dissipated = result["loss"] - mismatch
    shares = result["shares"]
    absorbed = sum(p for name, p in shares.items() if name not in ("wiring", "pad wiring"))
    table = {row: dissipated * sum(shares.get(e, 0) for e in names) / absorbed
             for row, names in rows.items()}
    known = {e for names in rows.values() for e in names} | {"wiring", "pad wiring"}
    stray = [n for n, p in shares.items() if n not in known and abs(p) > 1e-6]
    if stray:
        sys.exit(f"no loss row takes the power of {', '.join(stray)}")
    table[f"mismatch at {port}"] = mismatch
    return table


def bias_wiring(wiring):
    """Wiring that M2's drain and source charge as they move together."""
    return sum(c for a, b, c in wiring if ("d2" in (a, b)) != ("s2" in (a, b)))


# -----------------------------------------------------------------------------
# Budget at one corner
# -----------------------------------------------------------------------------
def le_closed_form(le, modes):
    """Le's share in closed form beside the nodal network's, in each mode."""
    nets, matrix = le
    if nets != ["ANT_pad"]:
        sys.exit(f"Le sits on {', '.join(nets)}, not from ANT to VSS")
    table = {}
    for label, (with_le, without_le, open_result, port) in modes.items():
        form = shunt_closed_form(matrix[0, 0], open_result["y_ant"])
        table |= {"Le, nH": form["L"] / 1e-9, "Le, Q": form["Q"], "Rp = Q·ωL, ohm": form["Rp"],
                  "1/(ωL), mS": form["B"] * 1e3}
        removed = without_le[f"mismatch at {port}"] - with_le[f"mismatch at {port}"]
        table |= {
            f"{label}: ANT susceptance without Le, mS": form["port B"] * 1e3,
            f"{label}: Le share, closed form": form["shunt loss"],
            f"{label}: Le share, nodal": with_le["Le"],
            f"{label}: Le share, difference": form["shunt loss"] - with_le["Le"],
            f"{label}: mismatch removed, closed form": form["mismatch removed"],
            f"{label}: mismatch removed, nodal": removed,
            f"{label}: mismatch removed, difference": form["mismatch removed"] - removed,
        }
    return table


def budget(corner, t, groups, core, pads, tank, le, bench):
    wiring, mims, resistors, widths = core
    tx = solve("tx", groups, wiring, pads, tank, le)
    rx = solve("rx", groups, wiring, pads, tank, le)
    tx_bare = solve("tx", groups, wiring, pads, tank, le, with_wiring=False)
    rx_bare = solve("rx", groups, wiring, pads, tank, le, with_wiring=False)
    tx_open = solve("tx", groups, wiring, pads, tank, None)
    rx_open = solve("rx", groups, wiring, pads, tank, None)

    tx_table = loss_shares(tx, TX_SHARES, "TX")
    rx_table = loss_shares(rx, RX_SHARES, "ANT")
    tx_table["total"], rx_table["total"] = tx["loss"], rx["loss"]
    tx_table["of the total, extracted wiring"] = tx["loss"] - tx_bare["loss"]
    rx_table["of the total, extracted wiring"] = rx["loss"] - rx_bare["loss"]
    tx_table["total without Le"], rx_table["total without Le"] = tx_open["loss"], rx_open["loss"]

    # Closed form against the shares with and without Le
    le_table = le_closed_form(le, {
        "TX": (tx_table, loss_shares(tx_open, TX_SHARES, "TX"), tx_open, "TX"),
        "RX": (rx_table, loss_shares(rx_open, RX_SHARES, "ANT"), rx_open, "ANT"),
    })

    agreement = {
        "TX loss, budget": tx["loss"], "TX loss, sparams": bench["tx_il_db"],
        "TX loss, difference": tx["loss"] - bench["tx_il_db"],
        "RX loss, budget": rx["loss"], "RX loss, sparams": bench["rx_il_db"],
        "RX loss, difference": rx["loss"] - bench["rx_il_db"],
        "TX isolation, budget": tx["iso"], "TX isolation, sparams": bench["tx_iso_db"],
        "RX isolation, budget": rx["iso"], "RX isolation, sparams": bench["rx_iso_db"],
        "RX-mode ANT RL, budget": rx["return"], "RX-mode ANT RL, sparams": bench["rx_return_loss_db"],
        "RX port RL, budget": rx["rx_port_return"],
        "RX port RL, sparams": bench["rx_port_return_loss_db"],
    }

    # Passives and devices
    def poly(nets):
        return t["hpo_ohm_per_um"] * resistors[tuple(sorted(nets))] + t["hpo_head_ohm"]

    def mim(units):
        return sum(t["mim_area_ff_um2"] * w * l + t["mim_perim_ff_um"] * 2 * (w + l)
                   for w, l in units) * FF

    def wire(net):
        return sum(c for a, b, c in wiring if net in (a, b))

    def overlap(top, bottom):
        return sum(c for a, b, c in wiring if {a, b} == {top, bottom})

    c1, c2 = mim(mims["ANT", "d2"]), mim(mims["RX", "s2"])
    rs = poly(("d2", "VBRX"))
    wells = drawn_wells()

    def pw2dn(name):
        area, perim = wells[name]
        return (t["pw2dn_area_ff_um2"] * area + t["pw2dn_perim_ff_um"] * perim) * FF

    def ps2dn(name):
        area, perim = wells[name]
        return (t["ps2dn_area_ff_um2"] * area + t["ps2dn_perim_ff_um"] * perim) * FF

    # Bias time constants with the cards at full value, the bias resistors' view
    w1, w2, w3 = widths["g1"], widths["g2"], widths["g3"]
    cg_w = max(t["cg_on_w_ff_um"], t["cg_off_w_ff_um"]) * FF
    c_ds = bias_wiring(wiring)
    tau = {
        "M1 gate, Rg1 Cg1": poly(("VGTX", "g1")) * (cg_w * w1 + wire("g1")),
        "M2 gate": poly(("VGRX", "g2")) * (cg_w * w2 + wire("g2")),
        "M3 gate": poly(("VBRX", "g3")) * (cg_w * w3 + wire("g3")),
        "M2 D and S, (Rs/2)(C1+C2+wiring)": rs / 2 * (c1 + c2 + c_ds),
        "M1 p-well": poly(("PW1", "VSS")) * (t["cj_pw_w_ff_um"] * w1 * FF + pw2dn("xdpw1")),
        "M1 deep n-well": poly(("DNW1", "VDD33")) * (pw2dn("xdpw1") + ps2dn("xdps1")),
        "M2 p-well": poly(("PW2", "VSS")) * (t["cj_pw_w_ff_um"] * w2 * FF + pw2dn("xdpw2")),
        "M2 deep n-well": poly(("DNW2", "VDD33")) * (pw2dn("xdpw2") + ps2dn("xdps2")),
    }

    z = rx["z_in"]
    figures = {
        "Ron1 ohm": t["ron_w_ohm_um"] / w1, "Ron2 ohm": t["ron_rx_w_ohm_um"] / w2,
        "Ron3 ohm": t["ron_rx_w_ohm_um"] / w3, "C1 pF": c1 / 1e-12, "C2 pF": c2 / 1e-12,
        "Rs1||Rs2 kohm": rs / 2 / 1e3, "Ld nH": tank[0] / 1e-9,
        "RX-mode ANT, R ohm": z.real, "RX-mode ANT, X ohm": z.imag,
        "C1 plate overlap fF": overlap("ANT", "d2") / FF,
        "C2 plate overlap fF": overlap("RX", "s2") / FF,
        "other wiring at ANT fF": (wire("ANT") - overlap("ANT", "d2")) / FF,
        "other wiring at d2 fF": (wire("d2") - overlap("ANT", "d2")) / FF,
        "other wiring at s2 fF": (wire("s2") - overlap("RX", "s2")) / FF,
        "other wiring at RX fF": (wire("RX") - overlap("RX", "s2")) / FF,
    }
    return tx_table, rx_table, le_table, agreement, tau, figures


# -----------------------------------------------------------------------------
# Trades on the RX match
# -----------------------------------------------------------------------------
TRADES = {
    "as drawn":                 {},
    "M3 6 groups":              {"m3_groups": 6},
    "M3 5 groups":              {"m3_groups": 5},
    "M3 4 groups":              {"m3_groups": 4},
    "C1, C2 8 units":           {"c1_units": 8, "c2_units": 8},
    "C1, C2 10 units":          {"c1_units": 10, "c2_units": 10},
    "C1 bottom plate at ANT":   {"c1_flip": True},
    "C2 bottom plate at RX":    {"c2_flip": True},
    "both bottom plates out":   {"c1_flip": True, "c2_flip": True},
    "Rs x1.5":                  {"rs_scale": 1.5},
    "M3 6, plates out":         {"m3_groups": 6, "c1_flip": True, "c2_flip": True},
    "M3 5, plates out":         {"m3_groups": 5, "c1_flip": True, "c2_flip": True},
    "Ld 12.0 nH":               {"ld": 12.0e-9},
    "Ld 11.5 nH":               {"ld": 11.5e-9},
}


def drawn_counts(mims):
    """M3 groups of the drawing, C1 and C2 units of the extracted core."""
    groups = re.search(r"^M3_GROUPS\s*=\s*(\d+)", DRAWING.read_text(), re.M)
    if not groups:
        sys.exit(f"{DRAWING}: no M3_GROUPS")
    return {"m3_groups": int(groups.group(1)), "c1_units": len(mims["ANT", "d2"]),
            "c2_units": len(mims["RX", "s2"])}


def trades(corner, groups, core, pads, tank, le, t):
    wiring, mims, resistors, _ = core
    drawn = drawn_counts(mims)
    rs = t["hpo_ohm_per_um"] * resistors["VBRX", "d2"] + t["hpo_head_ohm"]
    c_block = sum(t["mim_area_ff_um2"] * w * l + t["mim_perim_ff_um"] * 2 * (w + l)
                  for w, l in mims["ANT", "d2"]) * FF
    c_ds = bias_wiring(wiring)
    rows = {}
    for name, change in TRADES.items():
        change = {**change, "drawn": drawn}
        tx = solve("tx", groups, wiring, pads, tank, le, change)
        rx = solve("rx", groups, wiring, pads, tank, le, change)
        units = change.get("c1_units", drawn["c1_units"]) / drawn["c1_units"]
        rows[name] = {
            "RX loss": rx["loss"], "TX loss": tx["loss"], "TX iso": tx["iso"],
            "RX iso": rx["iso"], "ANT RL": rx["return"], "RX RL": rx["rx_port_return"],
            "tau D,S ns": rs * change.get("rs_scale", 1) / 2 * (2 * c_block + c_ds) * units / 1e-9,
        }
    # Each extracted capacitor of 10 fF or more taken out alone
    base = solve("rx", groups, wiring, pads, tank, le)["loss"]
    gains = []
    for index, (a, b, c) in enumerate(wiring):
        if c >= 10 * FF:
            rest = wiring[:index] + wiring[index + 1:]
            gains.append((base - solve("rx", groups, rest, pads, tank, le)["loss"], a, b, c))
    print(f"\nRX loss bought at {corner} by taking out one extracted capacitor, predicted")
    for gain, a, b, c in sorted(gains, reverse=True)[:12]:
        print(f"  {a + ' to ' + b:26s}{c / FF:9.1f} fF{gain:9.3f} dB")

    print(f"\nTrades at {corner}, predicted")
    columns = list(next(iter(rows.values())))
    print(f"  {'':26s}" + "".join(f"{c:>11s}" for c in columns))
    for name, row in rows.items():
        print(f"  {name:26s}" + "".join(f"{row[c]:11.3f}" for c in columns))


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def print_table(title, rows, corners, unit, digits, target=None):
    print(f"\n{title}")
    print(f"  {'':34s}" + "".join(f"{c:>9s}" for c in corners)
          + (f"{'target':>9s}" if target else ""))
    for name in rows[corners[0]]:
        values = "".join(f"{rows[c][name] * unit:9.{digits}f}" for c in corners)
        goal = f"{target[name]:9.2f}" if target and name in target else ""
        print(f"  {name:34s}{values}{goal}")


def failures(agreement, le_rows, corners):
    """The budget's checks against the bench and of Le's closed form."""
    found = []
    worst = max(abs(agreement[c][f"{mode} loss, difference"]) for c in corners for mode in ("TX", "RX"))
    if worst > AGREEMENT_DB:
        found.append(f"budget and sparams bench differ by {worst:.3f} dB, more than {AGREEMENT_DB} dB")

    # The closed form takes ANT for a matched port, which it is only roughly, so
    # it is held to the same agreement as the network is to the bench.
    worst = max(abs(le_rows[c][f"{mode}: {share}, difference"]) for c in corners
                for mode in ("TX", "RX") for share in ("Le share", "mismatch removed"))
    if worst > AGREEMENT_DB:
        found.append(f"Le's closed form and the network differ by {worst:.3f} dB, "
                     f"more than {AGREEMENT_DB} dB")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--trades", action="store_true", help="print the RX-match trades")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="only these corners")
    args = parser.parse_args()
    corners = args.corner or CORNERS

    temperatures = corner_temperatures()
    extract()
    core = core_netlist()
    pads, tank = pad_runs(), tank_values()

    tx, rx, le_rows, agreement, tau, figures, waits = {}, {}, {}, {}, {}, {}, {}
    for corner in corners:
        le = le_at(temperatures[corner])
        t = device_table(corner)
        groups = admittances(corner)
        bench = bench_figures("signoff/steerswitch.toml", "sparams", corner)
        tx[corner], rx[corner], le_rows[corner], agreement[corner], tau[corner], figures[corner] = \
            budget(corner, t, groups, core, pads, tank, le, bench)
        waits[corner] = interlock_wait(corner)
        if args.trades:
            trades(corner, groups, core, pads, tank, le, t)

    print_table("Design figures, extracted core", figures, corners, 1, 2)
    print_table("TX-mode loss at 2.44 GHz, extracted core, dB", tx, corners, 1, 3,
                {"Ron1": 0.35, "RX branch loading ANT": 0.10, "M1 wells and bias R": 0.10,
                 "Ld across M1": 0.05, "total": 0.80})
    print_table("RX-mode loss at 2.44 GHz, extracted core, dB", rx, corners, 1, 3,
                {"Ron2": 0.50, "C1 and C2": 0.10, "tank and M1": 0.20, "Rs1, Rs2, M3 off": 0.20,
                 "total": 1.20})
    print_table("Le at ANT, closed form and nodal network, shares in dB", le_rows, corners, 1, 3)
    print_table("Budget against the sparams bench on the extracted core, dB", agreement,
                corners, 1, 3)
    print_table("Bias time constants, ns", tau, corners, 1e9, 1,
                {"M1 gate, Rg1 Cg1": 40, "M2 gate": 30, "M3 gate": 30,
                 "M2 D and S, (Rs/2)(C1+C2+wiring)": 140, "M1 p-well": 100,
                 "M1 deep n-well": 100, "M2 p-well": 100, "M2 deep n-well": 100})
    print_table("Interlock wait from the edge, replica against the previous gate", waits,
                corners, 1, 1, {"TX to RX: ratio": 2.0, "RX to TX: ratio": 2.0})

    found = failures(agreement, le_rows, corners)
    if found:
        sys.exit("\n".join(found))


if __name__ == "__main__":
    main()
