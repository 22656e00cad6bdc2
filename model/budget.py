#!/usr/bin/env python3
# =============================================================================
# budget.py    loss and settling budget of the switch core
# =============================================================================
"""Loss shares at 2.44 GHz and bias time constants, from the device tables."""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_hot", "ss_cold", "fs_cold", "ff_hot"]

# -----------------------------------------------------------------------------
# Design values
# -----------------------------------------------------------------------------
# Widths in um, poly lengths in um at w = 0.69 um, diode areas in um^2.
DESIGN = {
    "w1_um":        800,     # tx_switch, 20 groups of 4 x 10 um
    "rg1_l_um":     41.4,
    "rb1_l_um":     84.0,
    "rd1_l_um":     84.0,
    "pw1_area":     1809,    "pw1_perim":  188,
    "dnw1_area":    2304,    "dnw1_perim": 208,
    "ld_h":         16.65e-9,
    "q_ind":        10.0,
    "w2_um":        600,     # rx_switch, 20 groups of 6 x 5 um
    "rs_l_um":      22.8,    # Rs1 and Rs2 each
    "rg2_l_um":     41.3,
    "rb2_l_um":     41.3,
    "rd2_l_um":     41.3,
    "pw2_area":     1520,    "pw2_perim":  156,
    "dnw2_area":    1763,    "dnw2_perim": 168,
    "cap_units":    6,       # C1 and C2 each, squares of cap_side_um
    "cap_side_um":  28.5,
    "w3_um":        240,     # rx_shunt, 8 groups of 6 x 5 um
    "rg3_l_um":     41.3,
}

# Pad-side wiring of each RF port, as estimated in ip/steerswitch.spice
WIRE_OHM = 0.3
WIRE_F = 40e-15

# Largest difference allowed between the budget's totals and the sparams bench
AGREEMENT_DB = 0.1

FREQ = 2.44e9
OMEGA = 2 * math.pi * FREQ
Z0 = 50.0

FIGURES = [
    "ron_w_ohm_um", "coff_w_ff_um", "qoff", "cshunt_w_ff_um", "cg_on_w_ff_um",
    "cg_off_w_ff_um", "cj_pw_w_ff_um", "ron_rx_w_ohm_um", "coff_bias_w_ff_um",
    "cshunt_bias_w_ff_um", "coff3_w_ff_um", "qoff3", "pw2dn_area_ff_um2",
    "pw2dn_perim_ff_um", "ps2dn_area_ff_um2", "ps2dn_perim_ff_um",
    "hpo_ohm_per_um", "hpo_head_ohm", "mim_area_ff_um2", "mim_perim_ff_um",
]


# -----------------------------------------------------------------------------
# Device table
# -----------------------------------------------------------------------------
def bench_figures(bench, corner):
    """The figures that `signoff sim` prints for one bench at one corner."""
    command = ["signoff", "sim", "signoff/steerswitch.toml", bench, "--corner", corner]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = run.stdout + run.stderr
    if run.returncode != 0 or "Error" in text:
        sys.exit(f"{bench} failed at {corner}:\n{text}")

    line = next((l for l in text.splitlines() if l.startswith(f"{bench} {corner}:")), None)
    if line is None:
        sys.exit(f"{bench} printed no figures at {corner}:\n{text}")

    table = {}
    for item in line.split(":", 1)[1].split(","):
        name, _, value = item.strip().partition("=")
        if not re.fullmatch(r"[-+]?[0-9.]+([eE][-+]?[0-9]+)?", value.strip()):
            sys.exit(f"{bench} at {corner}: unparsed figure {item!r}")
        table[name.strip()] = float(value)
    return table


def device_table(corner):
    table = bench_figures("devtable", corner)
    missing = [name for name in FIGURES if name not in table]
    if missing:
        sys.exit(f"devtable at {corner}: missing {', '.join(missing)}")
    return table


def interlock_wait(corner):
    """Replica waits on whole edges, from the interlock_wait bench."""
    table = bench_figures("interlock_wait", corner)
    rows = {}
    for case, leaving, entering, label in (("tx_rx", "m1", "m2", "TX to RX"),
                                           ("rx_tx", "m2", "m1", "RX to TX")):
        names = [f"{case}_{leaving}_off_ns", f"{case}_{entering}_gate_on_ns"]
        missing = [name for name in names if name not in table]
        if missing:
            sys.exit(f"interlock_wait at {corner}: missing {', '.join(missing)}")
        off, on = (table[name] for name in names)
        rows[f"{label}: {leaving.upper()} off, ns"] = off
        rows[f"{label}: {entering.upper()} gate on, ns"] = on
        rows[f"{label}: ratio"] = on / off
    return rows


# -----------------------------------------------------------------------------
# Loss of one element between 50 ohm ports
# -----------------------------------------------------------------------------
def series_loss_db(z):
    return 20 * math.log10(abs(1 + z / (2 * Z0)))


def shunt_loss_db(y):
    return 20 * math.log10(abs(1 + y * Z0 / 2))


def parallel(a, b):
    return a * b / (a + b)


# -----------------------------------------------------------------------------
# Ladder between 50 ohm ports
# -----------------------------------------------------------------------------
def series(z):
    return ((1, z), (0, 1))


def shunt(y):
    return ((1, 0), (y, 1))


def cascade(stages):
    (a, b), (c, d) = ((1, 0), (0, 1))
    for (a2, b2), (c2, d2) in stages:
        a, b, c, d = a * a2 + b * c2, a * b2 + b * d2, c * a2 + d * c2, c * b2 + d * d2
    return a, b, c, d


def ladder_loss_db(stages):
    """Insertion loss and input return loss of a ladder between 50 ohm ports."""
    a, b, c, d = cascade(stages)
    denominator = a + b / Z0 + c * Z0 + d
    s21 = 2 / denominator
    s11 = (a + b / Z0 - c * Z0 - d) / denominator
    return -20 * math.log10(abs(s21)), -20 * math.log10(abs(s11))


# -----------------------------------------------------------------------------
# Budget at one corner
# -----------------------------------------------------------------------------
def budget(t):
    d = DESIGN
    j = 1j
    ff = 1e-15

    def poly(length):
        return t["hpo_ohm_per_um"] * length + t["hpo_head_ohm"]

    def pw2dn(area, perim):
        return (t["pw2dn_area_ff_um2"] * area + t["pw2dn_perim_ff_um"] * perim) * ff

    def ps2dn(area, perim):
        return (t["ps2dn_area_ff_um2"] * area + t["ps2dn_perim_ff_um"] * perim) * ff

    side = d["cap_side_um"]
    c_block = d["cap_units"] * (t["mim_area_ff_um2"] * side * side
                                + t["mim_perim_ff_um"] * 4 * side) * ff

    # Devices
    ron1 = t["ron_w_ohm_um"] / d["w1_um"]
    coff1 = t["coff_w_ff_um"] * d["w1_um"] * ff
    ron2 = t["ron_rx_w_ohm_um"] / d["w2_um"]
    coff2 = t["coff_bias_w_ff_um"] * d["w2_um"] * ff
    ron3 = t["ron_rx_w_ohm_um"] / d["w3_um"]
    coff3 = t["coff3_w_ff_um"] * d["w3_um"] * ff
    cg_w = max(t["cg_on_w_ff_um"], t["cg_off_w_ff_um"]) * ff
    rg1, rb1, rd1 = poly(d["rg1_l_um"]), poly(d["rb1_l_um"]), poly(d["rd1_l_um"])
    rs = poly(d["rs_l_um"])

    # Tank, M1 off against Ld with its series resistance
    z_ind = d["ld_h"] * OMEGA / d["q_ind"] + j * OMEGA * d["ld_h"]
    y_m1_off = j * OMEGA * coff1 + OMEGA * coff1 / t["qoff"]
    z_tank = 1 / (y_m1_off + 1 / z_ind)

    # Port wiring
    y_wire = j * OMEGA * WIRE_F
    y_m1_side = j * OMEGA * t["cshunt_w_ff_um"] * d["w1_um"] * ff

    # TX mode, TX to ANT
    z_rx_branch = (2 / (j * OMEGA * c_block) + 1 / (j * OMEGA * coff2)
                   + parallel(ron3, Z0))
    y_bias = 1 / rg1 + 1 / rb1 + 1 / rd1
    z_tx_series = parallel(ron1, z_ind)
    tx_stages = [series(WIRE_OHM), shunt(y_wire + y_m1_side), series(z_tx_series),
                 shunt(y_m1_side + y_wire + 1 / z_rx_branch + y_bias), series(WIRE_OHM)]
    tx = {
        "Ron1": series_loss_db(ron1),
        "RX branch loading ANT": shunt_loss_db(1 / z_rx_branch),
        "M1 junctions and wells": shunt_loss_db(2 * y_m1_side),
        "Ld across M1, bias R": (series_loss_db(z_tx_series) - series_loss_db(ron1)
                                 + shunt_loss_db(y_bias)),
        "port wiring": 2 * series_loss_db(WIRE_OHM) + 2 * shunt_loss_db(y_wire),
    }
    tx_total, tx_return = ladder_loss_db(tx_stages)
    tx["mismatch of shunt loading"] = tx_total - sum(tx.values())

    # RX mode, ANT to RX
    y_m3_off = j * OMEGA * coff3 + OMEGA * coff3 / t["qoff3"]
    y_m2_side = j * OMEGA * t["cshunt_bias_w_ff_um"] * d["w2_um"] * ff
    z_cap = 1 / (j * OMEGA * c_block)
    rx_stages = [series(WIRE_OHM), shunt(y_wire + y_m1_side + 1 / (z_tank + WIRE_OHM + Z0)),
                 series(z_cap), shunt(1 / rs + y_m2_side), series(ron2),
                 shunt(1 / rs + y_m2_side), series(z_cap), shunt(y_m3_off + y_wire),
                 series(WIRE_OHM)]
    rx = {
        "Ron2": series_loss_db(ron2),
        "C1 and C2": series_loss_db(2 * z_cap),
        "tank": shunt_loss_db(1 / (z_tank + Z0)),
        "Rs1, Rs2, M3 off": shunt_loss_db(2 / rs + y_m3_off),
        "M1 and M2 junctions": shunt_loss_db(y_m1_side + 2 * y_m2_side),
        "port wiring": 2 * series_loss_db(WIRE_OHM) + 2 * shunt_loss_db(y_wire),
    }
    rx_total, rx_return = ladder_loss_db(rx_stages)
    rx["mismatch of shunt loading"] = rx_total - sum(rx.values())

    # Isolation, TX to RX in TX mode and TX to ANT in RX mode
    iso_tx = 20 * math.log10(abs(z_rx_branch / parallel(ron3, Z0)))
    iso_rx = series_loss_db(z_tank)

    # Bias time constants
    cj_m2 = 2 * t["cshunt_bias_w_ff_um"] * d["w2_um"] * ff
    c_pw1 = t["cj_pw_w_ff_um"] * d["w1_um"] * ff + pw2dn(d["pw1_area"], d["pw1_perim"])
    c_dnw1 = pw2dn(d["pw1_area"], d["pw1_perim"]) + ps2dn(d["dnw1_area"], d["dnw1_perim"])
    c_pw2 = t["cj_pw_w_ff_um"] * d["w2_um"] * ff + pw2dn(d["pw2_area"], d["pw2_perim"])
    c_dnw2 = pw2dn(d["pw2_area"], d["pw2_perim"]) + ps2dn(d["dnw2_area"], d["dnw2_perim"])
    tau = {
        "M1 gate, Rg1 Cg1": rg1 * cg_w * d["w1_um"],
        "M2 gate": poly(d["rg2_l_um"]) * cg_w * d["w2_um"],
        "M3 gate": poly(d["rg3_l_um"]) * cg_w * d["w3_um"],
        "M2 D and S, (Rs/2)(C1+C2+Cj)": rs / 2 * (2 * c_block + cj_m2),
        "M1 p-well": rb1 * c_pw1,
        "M1 deep n-well": rd1 * c_dnw1,
        "M2 p-well": poly(d["rb2_l_um"]) * c_pw2,
        "M2 deep n-well": poly(d["rd2_l_um"]) * c_dnw2,
    }

    figures = {
        "Ron1 ohm": ron1, "Coff1 pF": coff1 / 1e-12, "Ron2 ohm": ron2,
        "Ron3 ohm": ron3, "C1 pF": c_block / 1e-12, "Rs1||Rs2 kohm": rs / 2 / 1e3,
        "tank |Z| kohm": abs(z_tank) / 1e3, "TX iso dB": iso_tx, "RX iso dB": iso_rx,
        "TX-mode TX return loss dB": tx_return, "RX-mode ANT return loss dB": rx_return,
    }
    return tx, rx, tau, figures


# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
def print_table(title, rows, corners, unit, digits, target=None):
    print(f"\n{title}")
    print(f"  {'':32s}" + "".join(f"{c:>9s}" for c in corners)
          + (f"{'target':>9s}" if target else ""))
    for name in rows[corners[0]]:
        values = "".join(f"{rows[c][name] * unit:9.{digits}f}" for c in corners)
        goal = f"{target[name]:9.2f}" if target and name in target else ""
        print(f"  {name:32s}{values}{goal}")


def main():
    tx, rx, tau, figures, waits, agreement = {}, {}, {}, {}, {}, {}
    for corner in CORNERS:
        tx[corner], rx[corner], tau[corner], figures[corner] = budget(device_table(corner))
        waits[corner] = interlock_wait(corner)
        bench = bench_figures("sparams", corner)
        for table in (tx, rx):
            table[corner]["total"] = sum(table[corner].values())
        agreement[corner] = {
            "TX loss, budget": tx[corner]["total"], "TX loss, sparams": bench["tx_il_db"],
            "TX loss, difference": tx[corner]["total"] - bench["tx_il_db"],
            "RX loss, budget": rx[corner]["total"], "RX loss, sparams": bench["rx_il_db"],
            "RX loss, difference": rx[corner]["total"] - bench["rx_il_db"],
        }

    print_table("Design figures", figures, CORNERS, 1, 2)
    print_table("TX-mode loss at 2.44 GHz, dB", tx, CORNERS, 1, 3,
                {"Ron1": 0.35, "RX branch loading ANT": 0.10, "M1 junctions and wells": 0.10,
                 "Ld across M1, bias R": 0.05, "total": 0.80})
    print_table("RX-mode loss at 2.44 GHz, dB", rx, CORNERS, 1, 3,
                {"Ron2": 0.50, "C1 and C2": 0.10, "tank": 0.20, "Rs1, Rs2, M3 off": 0.20,
                 "total": 1.20})
    print_table("Budget against the sparams bench, dB", agreement, CORNERS, 1, 3)
    print_table("Bias time constants, ns", tau, CORNERS, 1e9, 1,
                {"M1 gate, Rg1 Cg1": 40, "M2 gate": 30, "M3 gate": 30,
                 "M2 D and S, (Rs/2)(C1+C2+Cj)": 140, "M1 p-well": 100, "M1 deep n-well": 100,
                 "M2 p-well": 100, "M2 deep n-well": 100})
    print_table("Interlock wait from the edge, replica against the previous gate", waits, CORNERS, 1, 1,
                {"TX to RX: ratio": 2.0, "RX to TX: ratio": 2.0})

    worst = max(abs(agreement[c][f"{mode} loss, difference"]) for c in CORNERS for mode in ("TX", "RX"))
    if worst > AGREEMENT_DB:
        sys.exit(f"budget and sparams bench differ by {worst:.3f} dB, more than {AGREEMENT_DB} dB")


if __name__ == "__main__":
    main()
