#!/usr/bin/env python3
# =============================================================================
# bench.py    Verilog-A model against the transistors
# =============================================================================
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from steerswitch import MeasurementError, modelfit, netlist, overlap, settling, sparams, tone  # noqa: E402
from steerswitch.spice_data import read_columns, read_raw  # noqa: E402
from steerswitch.touchstone import from_wrdata  # noqa: E402

MODEL_SOURCE = ROOT / "model/steerswitch.va"
TOP = ROOT / "ip/steerswitch.spice"
CORE = "sw_core"

FREQ = 2.44e9
OMEGA = 2 * math.pi * FREQ
BAND_START, BAND_STOP = 2.4e9, 2.4835e9
BAND = f"lin 168 {BAND_START:g} {BAND_STOP:g}"
PORTS = ("ANT", "TX", "RX")

# Smoothing widths of the model are fixed by its form, not measured.
FIXED = {"vpin_smooth", "state_smooth", "block_ratio", "cap_onset"}

# -----------------------------------------------------------------------------
# Block runs: device groups, biases in units of vdd
# -----------------------------------------------------------------------------
GATES = {"g1": "m1", "g2": "m2", "g3": "m3"}
TERMINALS = {
    "m1": ("TX", "ANT", "g1", "PW1"),
    "m2": ("d2", "s2", "g2", "PW2"),
    "m3": ("RX", "VSS", "g3"),
}
BRANCH_NAMES = {
    "m1": {("TX", "ANT"): "ab", ("TX", "g1"): "ag", ("TX", "PW1"): "aw", ("ANT", "g1"): "bg",
           ("ANT", "PW1"): "bw", ("g1", "PW1"): "gw"},
    "m2": {("d2", "s2"): "ab", ("d2", "g2"): "ag", ("d2", "PW2"): "aw", ("s2", "g2"): "bg",
           ("s2", "PW2"): "bw", ("g2", "PW2"): "gw"},
    "m3": {("RX", "VSS"): "ab", ("RX", "g3"): "ag", ("VSS", "g3"): "bg"},
}
STATES = {
    "m1": {"on": {"g1": 1}, "off": {}},
    "m2": {"on": {"g2": 1}, "off": {"d2": 1, "s2": 1}},
    "m3": {"on": {"g3": 1}, "off": {}},
}

# DC points: small drain-source voltage for the channel, forward voltages for
# the junctions, each with the other terminals biased to keep only one path.
VDS = 0.01
VDS_SATURATION = 0.3
GATE_LEVELS = (1.0, 0.6, 0.4)
MIN_CONDUCTANCE = 1e-12
SMOOTH_V = 0.05
BODY_SOURCE = 0.5
FORWARD = (0.5, 0.6)
REVERSE = 1.0

RESISTORS = {("VGTX", "g1"): "rg1", ("PW1", "VSS"): "rb1", ("DNW1", "VDD33"): "rd1",
             ("VGRX", "g2"): "rg2", ("PW2", "VSS"): "rb2", ("DNW2", "VDD33"): "rd2",
             ("VBRX", "d2"): "rs1", ("VBRX", "s2"): "rs2", ("VBRX", "g3"): "rg3"}
CAPACITORS = {("ANT", "d2"): "c1", ("RX", "s2"): "c2"}

# Cbal is two MIMs in series about cb2, which a resistor ties to d2. The model
# keeps one g2 to d2 capacitance, so that network and the wiring of cb2 are
# reduced to it at the carrier.
BALANCE_NODE = "cb2"
BALANCE_TERMINALS = ("g2", "d2", BALANCE_NODE, "VSS")
BALANCE_PARTS = {"cap_mim": 2, "res_": 1}
# Two wiring couplings of cb2 in series, such as ANT to cb2 to DNW2, leave
# branches of attofarads that the model has no parameter for; they are dropped.
BALANCE_FLOOR_F = 1e-18
WELL_TERMINALS = ("PW1", "DNW1", "PW2", "DNW2", "VSS")
WELL_BRANCHES = {("PW1", "DNW1"): "w1", ("DNW1", "VSS"): "w1s", ("PW2", "DNW2"): "w2",
                 ("DNW2", "VSS"): "w2s"}

NET_NAMES = {"ANT": "ant", "TX": "tx", "RX": "rx", "g1": "g1", "PW1": "pw1", "DNW1": "dnw1",
             "d2": "d2", "s2": "s2", "g2": "g2", "PW2": "pw2", "DNW2": "dnw2", "g3": "g3"}
GROUNDS = {"VSS", "VDD33", "VGTX", "VGRX", "VBRX"}

# -----------------------------------------------------------------------------
# Comparison runs
# -----------------------------------------------------------------------------
POWERS_DBM = (12, 18, 24)
WINDOW_CYCLES = 20
T_EDGE = 20e-9
SETTLE_CASES = {
    # name: TXEN before, RXEN before, TXEN after, RXEN after, stop, tone at TX
    "pd_tx": (0, 0, 1, 0, 0.42e-6, True),
    "pd_rx": (0, 0, 0, 1, 1.6e-6, False),
    "tx_rx": (1, 0, 0, 1, 1.6e-6, False),
    "rx_tx": (0, 1, 1, 0, 0.62e-6, True),
}
FINAL_WINDOW_S = 50e-9
SETTLED_CHANGE_DB = 0.001
PULSES_NS = {"tx": (60, 80, 95, 105, 120, 150), "rx": (110, 125, 140, 160, 200)}
PROBES = ("v_g1", "v_tx", "v_ant", "v_g2", "v_d2", "v_s2")

# Every element of the model is reciprocal, so its S-matrix is symmetric. The
# OpenVAF on this machine has compiled forms of the model that were not.
ASYMMETRY_LIMIT = 1e-6

# Lines of an ngspice log that void a run. ngspice keeps the first of two
# subcircuit definitions and only warns, so a redefinition fails the bench.
FAILURES = re.compile(r"redefinition|error|aborted|timestep too small|singular|unknown subckt"
                      r"|could not find|no such", re.I)


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------
class Runner:
    def __init__(self, folder, header, cells):
        self.folder = Path(folder)
        self.head = [f".include {header}", f".include {cells}"]

    def run(self, name, title, body, control):
        text = "\n".join([f"* {title}", *self.head, "", *body, "", ".control", "set filetype=ascii",
                          *control, ".endc", ".end", ""])
        (self.folder / f"{name}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(log)
        bad = [line for line in log.splitlines() if FAILURES.search(line)]
        if result.returncode != 0 or bad:
            raise MeasurementError(f"{name}.sp failed (exit {result.returncode}): "
                                   f"{'; '.join(bad[:3]) or 'see ' + name + '.log'}")
        return self.folder


def subckt_names(path):
    return {m.group(1).lower() for m in re.finditer(r"^\.subckt\s+(\S+)", Path(path).read_text(),
                                                     re.M | re.I)}


def level_text(path, listed):
    """A level above the listed cells, with the includes of listed cells left out."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not match:
            lines.append(line)
            continue
        child = Path(path).parent / match.group(1)
        if not child.is_file():
            raise MeasurementError(f"{path}: includes {child}, which is missing")
        if subckt_names(child) <= listed:
            continue
        lines += level_text(child, listed)
    return lines


# -----------------------------------------------------------------------------
# Block-run deck
# -----------------------------------------------------------------------------
class Blocks:
    """Copies of device groups, each with its own bias sources, in one op and AC deck."""

    def __init__(self):
        self.lines = []
        self.sources = {}

    def copy(self, key, instances, terminals, bias, driven=None):
        """One copy of `instances` whose terminal nets sit on sources at `bias` (volts)."""
        prefix = "_".join(str(part) for part in key)
        for net in terminals:
            source = f"v_{prefix}_{net}".lower()
            ac = " ac 1" if net == driven else ""
            self.lines.append(f"{source} n_{prefix}_{net} 0 dc {bias.get(net, 0.0):.6g}{ac}")
            self.sources[key + (net,)] = source
        for index, (nets, model, params) in enumerate(instances):
            for net in nets:
                if net not in terminals:
                    raise MeasurementError(f"device on net {net} outside the group {key}")
            mapped = " ".join(f"n_{prefix}_{net}" for net in nets)
            self.lines.append(f"x_{prefix}_{index} {mapped} {model} {params}")

    def admittance(self, key, instances, terminals, bias):
        for driven in terminals:
            self.copy(key + (driven,), instances, terminals, bias, driven)

    def y_matrix(self, key, terminals, ac):
        y = np.zeros((len(terminals), len(terminals)), complex)
        for col, driven in enumerate(terminals):
            for row, net in enumerate(terminals):
                name = f"i({self.sources[key + (driven, net)]})"
                if name not in ac:
                    raise MeasurementError(f"AC run holds no {name}")
                y[row, col] = -ac[name][0]
        return y

    def current(self, key, net, op):
        name = f"i({self.sources[key + (net,)]})"
        if name not in op:
            raise MeasurementError(f"operating point holds no {name}")
        return -float(np.real(op[name][0]))


def core_groups(cells):
    devices, capacitors = netlist.read_subckt(cells, CORE)
    groups = {"m1": [], "m2": [], "m3": []}
    resistors, mims, balance = {}, {}, []
    for name, nets, model, params in devices:
        text = " ".join(f"{key}={value}" for key, value in params.items())
        if BALANCE_NODE in nets[:2]:
            balance.append((nets, model, text))
        elif "nfet" in model:
            if nets[1] not in GATES:
                raise MeasurementError(f"{name}: gate {nets[1]} belongs to no switch")
            groups[GATES[nets[1]]].append((nets, model, text))
        elif "res_" in model:
            pair = tuple(sorted(nets[:2]))
            if pair not in RESISTORS:
                raise MeasurementError(f"{name}: resistor between {pair} has no place in the model")
            resistors.setdefault(pair, []).append((nets, model, text))
        elif "cap_mim" in model:
            pair = tuple(sorted(nets[:2], key=str.lower))
            key = next((k for k in CAPACITORS if sorted(k, key=str.lower) == list(pair)), None)
            if key is None:
                raise MeasurementError(f"{name}: MIM between {pair} has no place in the model")
            mims.setdefault(key, []).append((nets, model, text))
        else:
            raise MeasurementError(f"{name}: unknown device {model}")
    if any(not group for group in groups.values()) or len(resistors) != len(RESISTORS) \
            or len(mims) != len(CAPACITORS):
        raise MeasurementError("the core lacks a switch, a bias resistor or a capacitor")
    for part, count in BALANCE_PARTS.items():
        if sum(part in model for _, model, _ in balance) != count:
            raise MeasurementError(f"Cbal about {BALANCE_NODE} does not hold {count} {part.strip('_')} devices")
    return groups, resistors, mims, balance, capacitors


def fold_balance(y, capacitors):
    """Cbal's network and the wiring of its middle node, seen from g2 and d2 at the carrier.

    Returns Cbal, its conductance, the capacitor list with the middle node
    reduced out (its wiring turns into capacitors between the nets it reached),
    and the sum of the branches under the floor that were dropped.
    """
    nets = list(BALANCE_TERMINALS)
    kept, middle = [], []
    for a, b, value in capacitors:
        if BALANCE_NODE in (a, b):
            middle.append((a, b, value))
            nets += [net for net in (a, b) if net not in nets]
        else:
            kept.append((a, b, value))

    full = np.zeros((len(nets), len(nets)), complex)
    full[:len(BALANCE_TERMINALS), :len(BALANCE_TERMINALS)] = y
    for a, b, value in middle:
        i, j = nets.index(a), nets.index(b)
        stamp = 1j * OMEGA * value
        full[i, i] += stamp
        full[j, j] += stamp
        full[i, j] -= stamp
        full[j, i] -= stamp

    inner = nets.index(BALANCE_NODE)
    outer = [index for index in range(len(nets)) if index != inner]
    reduced = (full[np.ix_(outer, outer)]
               - np.outer(full[outer, inner], full[inner, outer]) / full[inner, inner])
    found = modelfit.branches(reduced, [nets[index] for index in outer], OMEGA)
    conductance, balance = found["g2", "d2"]
    dropped = 0.0
    for (a, b), (_, c) in found.items():
        if {a, b} == {"g2", "d2"}:
            continue
        if abs(c) < BALANCE_FLOOR_F and not {a, b} & set(BALANCE_TERMINALS):
            dropped += abs(c)
        else:
            kept.append((a, b, c))
    return balance, conductance, kept, dropped


def block_runs(runner, cells, vdd):
    groups, resistors, mims, balance, capacitors = core_groups(cells)
    blocks = Blocks()

    # device groups, AC in each state
    for device, instances in groups.items():
        for state, high in STATES[device].items():
            bias = {net: level * vdd for net, level in high.items()}
            blocks.admittance((device, state), instances, TERMINALS[device], bias)

    # channels and junctions, DC
    for device, instances in groups.items():
        drain, source, gate = TERMINALS[device][:3]
        body = TERMINALS[device][3] if len(TERMINALS[device]) > 3 else None
        for level in GATE_LEVELS:
            blocks.copy((device, "ron", level), instances, TERMINALS[device],
                        {gate: level * vdd, drain: VDS})
        blocks.copy((device, "saturation"), instances, TERMINALS[device],
                    {gate: vdd, drain: VDS_SATURATION})
        if body:
            blocks.copy((device, "ron_body"), instances, TERMINALS[device],
                        {gate: vdd, drain: BODY_SOURCE + VDS, source: BODY_SOURCE})
            for index, forward in enumerate(FORWARD):
                blocks.copy((device, "ja", index), instances, TERMINALS[device],
                            {body: forward, source: REVERSE})
                blocks.copy((device, "jb", index), instances, TERMINALS[device],
                            {body: forward, drain: REVERSE})

    # resistors, DC; MIM, AC
    for pair, instances in resistors.items():
        blocks.copy(("res",) + pair, instances, pair + ("VSS",) if "VSS" not in pair else pair,
                    {pair[0]: 0.1})
    for pair, instances in mims.items():
        blocks.admittance(("mim",) + pair, instances, pair, {})
    blocks.admittance(("balance",), balance, BALANCE_TERMINALS, {})

    # well cards and tank, level above the core
    wells = [(list(WELL_TERMINALS), "well_junctions", "")]
    blocks.admittance(("wells",), wells, WELL_TERMINALS, {"DNW1": vdd, "DNW2": vdd})
    for index, forward in enumerate(FORWARD):
        blocks.copy(("wells_fwd", index), wells, WELL_TERMINALS, {"PW1": forward, "PW2": forward})
    blocks.admittance(("tank",), [(["A", "B"], "tank_ind", "")], ("A", "B"), {})

    runner.run("blocks", "block runs of the extracted core's devices, wells and tank", blocks.lines,
               ["op", "write blocks_op.raw", f"ac lin 1 {FREQ:g} {FREQ:g}", "write blocks_ac.raw"])
    op = read_raw(runner.folder / "blocks_op.raw")
    ac = read_raw(runner.folder / "blocks_ac.raw")

    values, record = {}, {}
    for device in groups:
        terminals = TERMINALS[device]
        for state in STATES[device]:
            found = modelfit.branches(blocks.y_matrix((device, state), terminals, ac), terminals, OMEGA)
            for pair, (g, c) in found.items():
                label = BRANCH_NAMES[device][pair]
                values[f"{device}_{label}_c_{state}"] = c
                # The on channel is the DC conductance below. Branches are
                # passive, so the small negative conductances that the
                # symmetrised matrix leaves are dropped.
                if not (label == "ab" and state == "on"):
                    values[f"{device}_{label}_g_{state}"] = max(g, MIN_CONDUCTANCE)
                    record["dropped_conductance_us"] = (record.get("dropped_conductance_us", 0.0)
                                                        + max(-g, 0.0) * 1e6)

        drain, source, gate = terminals[:3]
        points = [(level * vdd, blocks.current((device, "ron", level), drain, op) / VDS)
                  for level in GATE_LEVELS]
        slope, theta, threshold = modelfit.channel(points)
        values[f"{device}_k"], values[f"{device}_theta"] = slope, theta
        values[f"{device}_vt"] = threshold
        record[f"{device}_ron_ohm"] = 1 / max(points)[1]
        if len(terminals) > 3:
            body = terminals[3]
            raised = blocks.current((device, "ron_body"), drain, op) / VDS
            values[f"{device}_kb"] = modelfit.body_coefficient(slope, theta, threshold, vdd,
                                                               BODY_SOURCE, raised)
            slopes = []
            for side in ("a", "b"):
                points = [blocks.current((device, f"j{side}", index), body, op) for index in range(2)]
                saturation, slope_v = modelfit.junction(FORWARD[0], points[0], FORWARD[1], points[1])
                values[f"{device}_is_{side}"] = saturation
                slopes.append(slope_v)
            values[f"{device}_vj"] = float(np.mean(slopes))
        else:
            values[f"{device}_kb"] = 0.0
        ideal = modelfit.channel_current(vdd, VDS_SATURATION, 0.0, 0.0, slope, theta, threshold,
                                         values[f"{device}_kb"], SMOOTH_V)
        measured = blocks.current((device, "saturation"), drain, op)
        values[f"{device}_vc"] = modelfit.saturation_voltage(VDS_SATURATION, measured, ideal)

    for pair in resistors:
        values[RESISTORS[pair]] = modelfit.resistance(0.1, blocks.current(("res",) + pair, pair[0], op))
    for pair in mims:
        y = blocks.y_matrix(("mim",) + pair, pair, ac)
        values[CAPACITORS[pair]] = modelfit.two_terminal(y, OMEGA)[1]
    values["cbal"], conductance, capacitors, dropped = fold_balance(
        blocks.y_matrix(("balance",), BALANCE_TERMINALS, ac), capacitors)
    record["cbal_conductance_us"] = conductance * 1e6
    record["cbal_dropped_af"] = dropped * 1e18

    found = modelfit.branches(blocks.y_matrix(("wells",), WELL_TERMINALS, ac), WELL_TERMINALS, OMEGA)
    for pair, name in WELL_BRANCHES.items():
        values[f"{name}_g"], values[f"{name}_c"] = found[pair]
    for well, net in (("w1", "PW1"), ("w2", "PW2")):
        points = [blocks.current(("wells_fwd", index), net, op) for index in range(2)]
        values[f"{well}_is"], values[f"{well}_vj"] = modelfit.junction(FORWARD[0], points[0],
                                                                       FORWARD[1], points[1])
    values["omega_rf"] = OMEGA
    values["vsmooth"] = SMOOTH_V
    values["ld"], values["rtank"] = modelfit.tank(blocks.y_matrix(("tank",), ("A", "B"), ac), OMEGA)

    # A schematic core has no extracted wiring, so every wiring term starts at zero.
    known = set(modelfit.model_parameters(MODEL_SOURCE))
    values.update({name: 0.0 for name in known if name.startswith("cw_")})
    values.update(modelfit.wiring(capacitors, NET_NAMES, GROUNDS, known))
    return values, record


# -----------------------------------------------------------------------------
# Le, the kit inductor at the antenna pad
# -----------------------------------------------------------------------------
TOP_CELL = "steerswitch"
INDUCTOR_PREFIX = "sky130_fd_pr__ind_"
LE_PINS = ("ant", "vss")
LE_DC_V = 0.1
LE_SOURCE = "v_le"


def tokens(line):
    """Fields of a SPICE line, with a braced expression kept as one field."""
    return re.findall(r"(?:[^\s{]|\{[^}]*\})+", line)


def element_nets(fields):
    """Positions of the nets in an element's fields, and its model for an instance."""
    kind = fields[0][0].lower()
    if kind == "x":
        named = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
        if named < 3:
            raise MeasurementError(f"unparsed instance: {' '.join(fields)}")
        return list(range(1, named - 1)), fields[named - 1].lower()
    if kind in "rcl" and len(fields) >= 4:
        return [1, 2], None
    return None, None


def inductor_network(text, cell=TOP_CELL):
    """The shunt inductor at ANT and the elements on its inner nets, as the level writes them.

    ANT becomes le_ant, VSS ground and every inner net gets an n_ prefix. The
    network may reach no port of the level but ANT and VSS.
    """
    elements = []
    for line in netlist.subckt_lines(text, cell):
        fields = tokens(line)
        indices, model = element_nets(fields)
        elements.append((fields, indices, model))
    ports = {port.lower() for port in netlist.subckt_ports(text, cell)}
    inductors = [item for item in elements if item[2] and item[2].startswith(INDUCTOR_PREFIX)]
    if len(inductors) != 1:
        raise MeasurementError(f"{cell}: {len(inductors)} kit inductors, expected one at ANT")
    fields, indices, _ = inductors[0]
    if LE_PINS[0] not in {fields[index].lower() for index in indices}:
        raise MeasurementError(f"{cell}: the kit inductor does not touch ANT")

    chosen, inner = [], set()
    grown = [inductors[0]]
    while grown:
        chosen += grown
        for fields, indices, _ in grown:
            inner |= {fields[index].lower() for index in indices} - set(LE_PINS)
        grown = []
        for item in elements:
            fields, indices, _ = item
            if any(item is taken for taken in chosen):
                continue
            if indices is None:
                if any(field.lower() in inner for field in fields[1:]):
                    raise MeasurementError(f"{cell}: unparsed element on the inductor: {' '.join(fields)}")
                continue
            if {fields[index].lower() for index in indices} & inner:
                grown.append(item)

    outside = inner & ports
    if outside:
        raise MeasurementError(f"{cell}: the inductor's network reaches the ports {sorted(outside)}")
    reached = {fields[index].lower() for fields, indices, _ in chosen for index in indices}
    if LE_PINS[1] not in reached:
        raise MeasurementError(f"{cell}: the inductor's network does not reach VSS")

    names = {LE_PINS[0]: "le_ant", LE_PINS[1]: "0"}
    lines = []
    for fields, indices, _ in chosen:
        mapped = list(fields)
        for index in indices:
            net = fields[index].lower()
            mapped[index] = names.get(net, f"n_{net}")
        lines.append(" ".join(mapped))
    return lines


def inductor_run(runner):
    body = [f"{LE_SOURCE} le_ant 0 dc {LE_DC_V} ac 1"] + inductor_network(TOP.read_text())
    runner.run("le", "block run of Le as the top level instantiates it", body,
               ["op", "write le_op.raw", f"ac {BAND}", "write le_ac.raw"])
    return inductor_values(runner.folder)


def inductor_values(folder):
    """Le's branch from its block run: DC resistance, then L and the shunt terms over the band."""
    op = read_raw(Path(folder) / "le_op.raw")
    ac = read_raw(Path(folder) / "le_ac.raw")
    name = f"i({LE_SOURCE})"
    for run, vectors in (("operating point", op), ("AC run", ac)):
        if name not in vectors:
            raise MeasurementError(f"Le's {run} holds no {name}")
    if "frequency" not in ac:
        raise MeasurementError("Le's AC run holds no frequency")
    resistance = modelfit.resistance(LE_DC_V, -float(np.real(op[name][0])))
    frequency = np.real(ac["frequency"])
    admittance = -ac[name]
    inductance, series, conductance, capacitance, error = modelfit.shunt_inductor(
        frequency, admittance, resistance)
    centre = 1 / admittance[int(np.argmin(np.abs(frequency - FREQ)))]
    values = {"le": inductance, "rle": series, "gle": conductance, "cle": capacitance}
    record = {"le_rdc_ohm": resistance, "le_q": float(centre.imag / centre.real), "le_fit_error": error}
    return values, record


# -----------------------------------------------------------------------------
# Control chain and interlock block runs
# -----------------------------------------------------------------------------
# Each replica's output rises as its replica passes the trip point on the slow
# edge (20 ns) and falls back on the fast edge (220 ns).
REPLICAS = {"gtx": ("dgtx", "gtx_off"), "grx": ("dgrx", "grx_off"), "brx": ("dbrx", "brx_on")}
SLOW_EDGE, FAST_EDGE = 20.5e-9, 220.5e-9


def control_runs(runner, vdd, vdd18):
    step = "pwl(0 {a} 20n {a} 21n {b} 220n {b} 221n {a})"
    settings = {
        "gtx": {"tx": 0, "tx_n": vdd, "rx": vdd, "vgtx": (vdd, 0), "vgrx": 0, "vbrx": vdd},
        "grx": {"tx": vdd, "tx_n": 0, "rx": 0, "vgtx": 0, "vgrx": (vdd, 0), "vbrx": vdd},
        "brx": {"tx": vdd, "tx_n": 0, "rx": 0, "vgtx": 0, "vgrx": 0, "vbrx": (0, vdd)},
    }
    body = []
    for copy, levels in settings.items():
        for pin, level in levels.items():
            value = step.format(a=level[0], b=level[1]) if isinstance(level, tuple) else f"dc {level}"
            body.append(f"v_{copy}_{pin} {copy}_{pin} 0 {value}")
        body.append(f"x_{copy} {copy}_tx {copy}_tx_n {copy}_rx {copy}_vgtx {copy}_vgrx {copy}_vbrx "
                    f"{copy}_tx_on {copy}_rx_on {copy}_rx_on_n vdd33 0 interlock")

    # decode, one level shifter and one driver with its run to the core
    body += [f"vdd33 vdd33 0 dc {vdd}", f"vdd18 vdd18 0 dc {vdd18}",
             f"vtxen txen 0 pwl(0 0 20n 0 21n {vdd18})", "vrxen rxen 0 dc 0",
             "x_decode txen rxen tx18 tx18_n rx18 rx18_n vdd18 0 decode",
             "x_shift tx18 tx18_n tx tx_n 0 vdd33 0 level_shift",
             "x_drive tx vgtx vdd33 0 hv_driver",
             "c_load vgtx 0 50f"]
    saved = [f"v(x_{copy}.{node})" for copy, pair in REPLICAS.items() for node in pair]
    saved += ["v(txen)", "v(tx)", "v(vgtx)"]
    runner.run("control", "block runs of the interlock replicas and the control chain", body,
               ["tran 0.05n 400n 0 0.1n", f"wrdata control.txt {' '.join(saved)}"])
    data = read_columns(runner.folder / "control.txt", 2 * len(saved))
    time = data[:, 0]
    wave = {name: data[:, 2 * index + 1] for index, name in enumerate(saved)}

    def crossing(name, level, after, rising):
        inside = time > after
        values = wave[name][inside] - level
        return overlap.first_crossing(time[inside], values if rising else -values)

    values, record, fast = {}, {}, []
    for copy, (node, output) in REPLICAS.items():
        out, replica = f"v(x_{copy}.{output})", f"v(x_{copy}.{node})"
        trip = crossing(out, vdd / 2, SLOW_EDGE, rising=True)
        level = float(np.interp(trip, time, wave[replica])) / vdd
        values[f"th_rep_{copy}"] = level
        values[f"tau_rep_{copy}"] = modelfit.replica_time_constant(trip - SLOW_EDGE, level,
                                                                   rising=copy == "brx")
        record[f"{copy}_replica_trip_ns"] = (trip - SLOW_EDGE) * 1e9
        back = crossing(out, vdd / 2, FAST_EDGE, rising=False)
        fast.append(modelfit.replica_time_constant(back - FAST_EDGE, level, rising=copy != "brx"))
    values["tau_fast"] = max(fast)

    start = crossing("v(txen)", vdd18 / 2, 0, rising=True)
    shifted = crossing("v(tx)", vdd / 2, 0, rising=True)
    driven = crossing("v(vgtx)", vdd / 2, 0, rising=True)
    values["tau_shift"] = (shifted - start) / math.log(2)
    values["tau_drive"] = (driven - shifted) / math.log(2)
    record["chain_delay_ns"] = (driven - start) * 1e9
    return values, record


def supply_sense_run(runner, vdd):
    body = [f"vdd33 vdd33 0 dc {vdd}", "vdd18 vdd18 0 pwl(0 0 0.2u 0 10.2u 1.8)",
            "x_sense vdd18 clear vdd33 0 supply_sense"]
    runner.run("sense", "block run of the VDD18 sense", body,
               ["tran 2n 10.2u 0 10n", "wrdata sense.txt v(vdd18) v(clear)"])
    data = read_columns(runner.folder / "sense.txt", 4)
    time, supply, clear = data[:, 0], data[:, 1], data[:, 3]
    released = overlap.first_crossing(time, vdd / 2 - clear)
    return {"vdd18_present": float(np.interp(released, time, supply))}


# -----------------------------------------------------------------------------
# Comparison decks
# -----------------------------------------------------------------------------
def ports():
    return ["vant ant 0 dc 0 ac 1 portnum 1 z0 50", "vtx tx 0 dc 0 ac 1 portnum 2 z0 50",
            "vrx rx 0 dc 0 ac 1 portnum 3 z0 50"]


def sp_control(prefix, vdd18):
    names = " ".join(f"S_{i}_{j}" for i in range(1, 4) for j in range(1, 4))
    return [f"sp {BAND}", f"wrdata {prefix}_sp_tx.txt {names}",
            "alter vtxen dc=0", f"alter vrxen dc={vdd18}",
            f"sp {BAND}", f"wrdata {prefix}_sp_rx.txt {names}"]


def supplies(vdd, vdd18):
    return [f"vdd33 vdd33 0 dc {vdd}", f"vdd18 vdd18 0 dc {vdd18}"]


def transient_control(prefix, powers=POWERS_DBM):
    lines = []
    for power in powers:
        peak = tone.source_peak_v(power)
        lines += [f"alterparam source_peak={peak:.6g}", "reset", "tran 5p 100n 50n 10p",
                  f"wrdata {prefix}_comp_{power}.txt v(pa) v(ant)", "destroy all"]
    return lines


def tx_mode_tone(vdd18):
    return [f"vtxen txen 0 dc {vdd18}", "vrxen rxen 0 dc 0", ".param source_peak=1",
            f"vpa pa 0 dc 0 sin(0 {{source_peak}} {FREQ:g})", "rpa pa tx 50", "rant ant 0 50", "rrx rx 0 50"]


def comparison_runs(runner, prefix, what, dut, vdd, vdd18, options):
    """S-parameters in both modes and the TX-mode compression points of one side."""
    pins = [f"vtxen txen 0 dc {vdd18}", "vrxen rxen 0 dc 0"]
    runner.run(f"{prefix}_sp", f"{what}, S-parameters", dut + supplies(vdd, vdd18) + pins + ports(),
               sp_control(prefix, vdd18))
    runner.run(f"{prefix}_tran", f"{what}, TX-mode compression",
               dut + supplies(vdd, vdd18) + tx_mode_tone(vdd18) + options + [".save v(pa) v(ant)"],
               transient_control(prefix))


def transistor_runs(runner, cells, vdd, vdd18):
    top = level_text(TOP, subckt_names(cells))
    dut = top + ["xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch"]
    # KLU and reltol 1e-4 as in the compression bench
    comparison_runs(runner, "ip", "whole IP on transistors", dut, vdd, vdd18,
                    [".option klu", ".options reltol=1e-4"])


def model_card(values):
    lines = [".model steerswitch_model steerswitch"]
    for name in sorted(values):
        lines.append(f"+ {name}={values[name]:.9g}")
    return lines


def model_runs(runner, values, vdd, vdd18):
    card = model_card(values)
    instance = ["nmodel ant tx rx txen rxen vdd33 vdd18 0 steerswitch_model"]
    comparison_runs(runner, "model", "Verilog-A model", card + instance, vdd, vdd18, [".options reltol=1e-4"])

    # settling and short pulses, pins with 1 ns edges
    body = card + instance + supplies(vdd, vdd18) + [
        ".param tb=0 rb=0 ta=1 ra=0 tpeak=0.632 apeak=0 width=1e6",
        f"vtxen txen 0 pwl(0 {{tb*{vdd18}}} {T_EDGE} {{tb*{vdd18}}} {T_EDGE + 1e-9} {{ta*{vdd18}}}"
        f" {{{T_EDGE}+width*1n}} {{ta*{vdd18}}} {{{T_EDGE + 1e-9}+width*1n}} {{tb*{vdd18}}})",
        f"vrxen rxen 0 pwl(0 {{rb*{vdd18}}} {T_EDGE} {{rb*{vdd18}}} {T_EDGE + 1e-9} {{ra*{vdd18}}}"
        f" {{{T_EDGE}+width*1n}} {{ra*{vdd18}}} {{{T_EDGE + 1e-9}+width*1n}} {{rb*{vdd18}}})",
        f"vsrctx srctx 0 dc 0 sin(0 {{tpeak}} {FREQ:g})", "rsrctx srctx tx 50",
        f"vsrcant srcant 0 dc 0 sin(0 {{apeak}} {FREQ:g})", "rsrcant srcant ant 50", "rrx rx 0 50"]
    control = []
    for case, (tx_before, rx_before, tx_after, rx_after, stop, at_tx) in SETTLE_CASES.items():
        tone_at = ("tpeak=0.632", "apeak=0") if at_tx else ("tpeak=0", "apeak=0.632")
        control += [f"alterparam tb={tx_before}", f"alterparam rb={rx_before}",
                    f"alterparam ta={tx_after}", f"alterparam ra={rx_after}",
                    f"alterparam {tone_at[0]}", f"alterparam {tone_at[1]}", "reset",
                    f"tran 10p {stop:g} 0 40p",
                    f"wrdata model_settle_{case}.txt {'v(ant)' if at_tx else 'v(rx)'}", "destroy all"]
    probes = " ".join(f"@nmodel[{name}]" for name in PROBES)
    control += ["alterparam tpeak=0", "alterparam apeak=0"]
    for mode, widths in PULSES_NS.items():
        before = ("tb=0", "rb=1", "ta=1", "ra=1") if mode == "tx" else ("tb=1", "rb=0", "ta=0", "ra=1")
        control += [f"alterparam {item}" for item in before]
        for width in widths:
            control += [f"alterparam width={width}", "reset", f"save {probes}",
                        "tran 0.1n 0.45u 0 0.25n", f"wrdata model_pulse_{mode}_{width}.txt {probes}",
                        "destroy all"]
    runner.run("model_time", "Verilog-A model, settling and short pulses", body, control)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
def asymmetry(network):
    """Largest difference between S[i, j] and S[j, i]."""
    s = np.asarray(network.s)
    if s.ndim != 3 or s.shape[1] != s.shape[2]:
        raise MeasurementError(f"S-parameters of shape {s.shape} are not square matrices")
    return float(np.max(np.abs(s - np.transpose(s, (0, 2, 1)))))


def check_reciprocal(found, prefix):
    worst = max(asymmetry(network) for network in found.values())
    if worst > ASYMMETRY_LIMIT:
        raise MeasurementError(f"{prefix}: S-matrix asymmetric by {worst:.2e}, so the compiled "
                               "model is not the network its source describes")
    return worst


def networks(folder, prefix, model):
    """Loss and isolation over the band. The transistors must route each mode as
    the pins select it, or the bench is wrong; a model that routes wrongly is
    what the figures are there to show."""
    found = {}
    for mode in ("tx", "rx"):
        network = from_wrdata(Path(folder) / f"{prefix}_sp_{mode}.txt", PORTS)
        found[mode] = network
    if not np.array_equal(found["tx"].frequency.f, found["rx"].frequency.f):
        raise MeasurementError(f"{prefix}: the TX-mode and RX-mode sweeps differ in frequency")
    if model:
        check_reciprocal(found, prefix)
    else:
        sparams.check_selected(found["tx"], "TX", ("ANT", "TX"), [("RX", "TX"), ("RX", "ANT")])
        sparams.check_selected(found["rx"], "RX", ("RX", "ANT"), [("RX", "TX"), ("ANT", "TX")])
    return {
        "tx_il": -sparams.transmission_db(found["tx"], "ANT", "TX"),
        "rx_il": -sparams.transmission_db(found["rx"], "RX", "ANT"),
        "tx_iso": -sparams.transmission_db(found["tx"], "RX", "TX"),
        "rx_iso": -sparams.transmission_db(found["rx"], "RX", "TX"),
    }, found["tx"].frequency.f


def band_errors(model, transistors, frequency, reference):
    """Largest difference of each figure over the band, and the larger of the two isolations."""
    frequency, reference = np.asarray(frequency, float), np.asarray(reference, float)
    if frequency.shape != reference.shape or not np.allclose(frequency, reference, rtol=1e-9):
        raise MeasurementError("the model and the transistors were swept at different frequencies")
    if frequency.min() > BAND_START * (1 + 1e-9) or frequency.max() < BAND_STOP * (1 - 1e-9):
        raise MeasurementError("the sweep does not cover 2.400 to 2.4835 GHz")
    centre = int(np.argmin(np.abs(frequency - FREQ)))
    if abs(frequency[centre] - FREQ) > 1e6:
        raise MeasurementError("no frequency point within 1 MHz of 2.44 GHz")
    inside = (frequency >= BAND_START * (1 - 1e-9)) & (frequency <= BAND_STOP * (1 + 1e-9))
    figures = {}
    for name in ("tx_il", "rx_il", "tx_iso", "rx_iso"):
        if np.shape(model[name]) != frequency.shape or np.shape(transistors[name]) != frequency.shape:
            raise MeasurementError(f"{name}: one value a frequency is needed")
        error = np.asarray(model[name]) - np.asarray(transistors[name])
        figures[f"{name}_err_db"] = float(np.max(np.abs(error[inside])))
        figures[f"{name}_model_db"] = float(model[name][centre])
        figures[f"{name}_transistors_db"] = float(transistors[name][centre])
    figures["iso_err_db"] = max(figures["tx_iso_err_db"], figures["rx_iso_err_db"])
    return figures


def gain_drops(folder, prefix, powers=POWERS_DBM):
    gains = {}
    for power in powers:
        data = read_columns(Path(folder) / f"{prefix}_comp_{power}.txt", 4)
        time = data[:, 0]
        start = time[-1] - WINDOW_CYCLES / FREQ
        source = tone.amplitude(time, data[:, 1], FREQ, start, WINDOW_CYCLES)
        load = tone.amplitude(time, data[:, 3], FREQ, start, WINDOW_CYCLES)
        gains[power] = float(tone.load_dbm(load) - tone.available_dbm(source))
    return {power: gains[powers[0]] - gains[power] for power in powers[1:]}, gains


def model_time_figures(folder):
    figures, settles = {}, {}
    for case in SETTLE_CASES:
        data = read_columns(Path(folder) / f"model_settle_{case}.txt", 2)
        centres, amplitudes = tone.envelope(data[:, 0], data[:, 1], FREQ, data[0, 0], data[-1, 0])
        gain = 20 * np.log10(np.maximum(amplitudes, 1e-12))
        stop = centres[-1]
        settle, _, _ = settling.settle_time(centres, gain, T_EDGE, stop - FINAL_WINDOW_S, stop)
        settling.final_change(centres, gain, stop - FINAL_WINDOW_S, stop, SETTLED_CHANGE_DB)
        settles[case] = settle * 1e6
        figures[f"model_{case}_settle_us"] = settle * 1e6
    figures["model_settle_us"] = settling.worst(settles, "max")[1]

    overlaps, gaps = [], []
    for mode, widths in PULSES_NS.items():
        for width in widths:
            data = read_columns(Path(folder) / f"model_pulse_{mode}_{width}.txt", 2 * len(PROBES))
            time = data[:, 0]
            keep = np.concatenate(([True], np.diff(time) > 0))
            wave = [data[keep, 2 * index + 1] for index in range(len(PROBES))]
            overlaps.append(overlap.both_conduct_s(time[keep], wave[:3], wave[3:]) * 1e9)
            gap = overlap.closest_gap_s(time[keep], wave[:3], wave[3:])
            if gap is not None:
                gaps.append(gap * 1e9)
    if not gaps:
        raise MeasurementError("no model pulse run turned the second switch on")
    figures["model_both_on_ns"] = max(overlaps)
    figures["model_closest_gap_ns"] = min(gaps)
    return figures


# -----------------------------------------------------------------------------
# Long records of the model, outside CI
# -----------------------------------------------------------------------------
RECORD_POWERS_DBM = tuple(range(12, 31))
RECORD_BAND = "lin 101 2G 3G"


def records(runner, values, vdd, vdd18):
    card = model_card(values)
    instance = ["nmodel ant tx rx txen rxen vdd33 vdd18 0 steerswitch_model"]
    runner.run("record_tran", "Verilog-A model, TX-mode compression to 30 dBm",
               card + instance + supplies(vdd, vdd18) + tx_mode_tone(vdd18)
               + [".options reltol=1e-4", ".save v(pa) v(ant)"],
               transient_control("record", RECORD_POWERS_DBM))
    pins = [f"vtxen txen 0 dc {vdd18}", "vrxen rxen 0 dc 0"]
    control = [line.replace(BAND, RECORD_BAND) for line in sp_control("record", vdd18)]
    runner.run("record_sp", "Verilog-A model, S-parameters from 2 to 3 GHz",
               card + instance + supplies(vdd, vdd18) + pins + ports(), control)

    drops, gains = gain_drops(runner.folder, "record", RECORD_POWERS_DBM)
    lines = ["input_dbm,gain_db,gain_drop_db"]
    lines += [f"{power},{gains[power]:.6f},{gains[RECORD_POWERS_DBM[0]] - gains[power]:.6f}"
              for power in RECORD_POWERS_DBM]
    (runner.folder / "record_compression.csv").write_text("\n".join(lines) + "\n")

    found = {mode: from_wrdata(runner.folder / f"record_sp_{mode}.txt", PORTS) for mode in ("tx", "rx")}
    check_reciprocal(found, "record")
    columns = {"tx_il_db": ("tx", "ANT", "TX"), "tx_iso_db": ("tx", "RX", "TX"),
               "rx_il_db": ("rx", "RX", "ANT"), "rx_iso_db": ("rx", "RX", "TX")}
    for mode in ("tx", "rx"):
        for port in PORTS:
            columns[f"{mode}_mode_{port.lower()}_return_loss_db"] = (mode, port, port)
    table = {name: -sparams.transmission_db(found[mode], to, source)
             for name, (mode, to, source) in columns.items()}
    lines = ["frequency_hz," + ",".join(columns)]
    for index, frequency in enumerate(found["tx"].frequency.f):
        lines.append(f"{frequency:.6g}," + ",".join(f"{table[name][index]:.5f}" for name in columns))
    (runner.folder / "record_sparams.csv").write_text("\n".join(lines) + "\n")
    return {f"gain_drop_{power}dbm_db": drops[power] for power in (24, 26, 28, 30)}


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD18")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VDD18"]))


def parameters(runner, cells, vdd, vdd18):
    values, record = block_runs(runner, cells, vdd)
    control, control_record = control_runs(runner, vdd, vdd18)
    values.update(control)
    values.update(supply_sense_run(runner, vdd))
    record.update(control_record)
    inductor, inductor_record = inductor_run(runner)
    values.update(inductor)
    record.update(inductor_record)

    # pad runs are the top level's own estimates
    text = TOP.read_text()
    for port, core in (("tx", "tx_core"), ("ant", "ant_core"), ("rx", "rx_core")):
        resistor = re.search(rf"^rw_{port}\s+\S+\s+{core}\s+(\S+)", text, re.M | re.I)
        capacitor = re.search(rf"^cw_{port}\s+{core}\s+VSS\s+(\S+)", text, re.M | re.I)
        if not resistor or not capacitor:
            raise MeasurementError(f"{TOP}: no pad run for {port.upper()}")
        values[f"rpad_{port}"] = netlist.spice_number(resistor.group(1))
        values[f"cpad_{port}"] = netlist.spice_number(capacitor.group(1))

    declared = set(modelfit.model_parameters(MODEL_SOURCE))
    unknown = sorted(set(values) - declared)
    unset = sorted(declared - set(values) - FIXED)
    if unknown or unset:
        raise MeasurementError(f"parameters unknown to the model: {unknown}; not set: {unset}")
    return values, record


def main():
    parser = argparse.ArgumentParser(description="Verilog-A model against the transistors")
    parser.add_argument("--records", action="store_true",
                        help="write the model's long records in place of the comparison")
    args = parser.parse_args()
    try:
        folder, header, cells, vdd, vdd18 = environment()
        runner = Runner(folder, header, cells)
        values, record = parameters(runner, cells, vdd, vdd18)
        (folder / "model_parameters.txt").write_text(
            "".join(f"{name} = {values[name]:.9g}\n" for name in sorted(values)))
        if args.records:
            for name, value in records(runner, values, vdd, vdd18).items():
                print(f"{name} = {value:.6g}")
            return 0

        transistor_runs(runner, cells, vdd, vdd18)
        model_runs(runner, values, vdd, vdd18)

        model, frequency = networks(folder, "model", model=True)
        transistors, reference = networks(folder, "ip", model=False)
        figures = band_errors(model, transistors, frequency, reference)
        model_drop, _ = gain_drops(folder, "model")
        transistor_drop, _ = gain_drops(folder, "ip")
        for power in POWERS_DBM[1:]:
            figures[f"gain_drop_{power}dbm_model_db"] = model_drop[power]
            figures[f"gain_drop_{power}dbm_transistors_db"] = transistor_drop[power]
        figures.update(model_time_figures(folder))
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in {**figures, **record}.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
