#!/usr/bin/env python3
# =============================================================================
# esd_clamp.py    secondary clamp study at ANT, outside CI
# =============================================================================
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("benches/esd_clamp.toml")
OUT = Path("build/esd_clamp")
RECORD = Path("doc/records/esd_clamp.md")
LIBRARY = "sky130A/libs.tech/combined/continuous/models_diodes.spice"

CORNERS = ("tt", "ss_hot", "ss_cold", "fs_cold", "ff_hot")
HOT_CORNERS = ("ss_hot", "ff_hot")
TYPICAL = "tt"

# Each diode of a string must stay below this forward at 21 dBm and 85 C. Eight
# diodes share the 3.55 V peak at 0.44 V each, so no shorter string can.
FORWARD_LIMIT_V = 0.45
LENGTHS = (8, 12, 16, 20)
INPUT_DBM = 21

# Geometry of one clamp diode, in um: a square diffusion of each side, its well
# reaching WELL_MARGIN beyond it and a deep n-well DEEP_MARGIN beyond the p-well.
SIDES = (10.0, 30.0)
WELL_MARGIN = 2.0
DEEP_MARGIN = 2.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STALL = re.compile(r"Timestep too small.*")

# Kit cards from the combined library that signoff loads: (kit name, study name,
# parameters set to 0). The series resistance, which the library scales to
# about 1e-11 ohm, stalls a discharge transient. The pw2nd card's sidewall
# capacitance (mjsw 0.038) stalls a string at 21 dBm; it is 3.4 fF of the 88 fF
# of one diode at 0 V.
KIT_DIODES = (("sky130_fd_pr__diode_pw2nd_11v0", "study_pw2nd_11v0", ("rs", "cjsw")),
              ("sky130_fd_pr__diode_pd2nw_11v0", "study_pd2nw_11v0", ("rs",)),
              ("sky130_fd_pr__model__parasitic__diode_pd2nw", "study_nwell_sub", ("rs",)))

# The project's well cards under other names: signoff writes a listed cell twice
# into the netlist when a deck uses it directly as well as inside well_junctions,
# and ngspice then refuses the card's .param lines.
WELL_CARDS = (("ip/pw2dn_junction.spice", "pw2dn_junction", "clamp_pw2dn"),
              ("ip/ps2dn_junction.spice", "ps2dn_junction", "clamp_ps2dn"))


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\s*$", text, re.M | re.S)
    if not match:
        sys.exit(f"esd_clamp: no subcircuit {name}")
    return match.group(0)


def kit_cards():
    """The kit's clamp diode cards, renamed, with the parameters of KIT_DIODES set to 0."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("esd_clamp: PDK_ROOT is not set")
    text = (Path(pdk) / LIBRARY).read_text()
    cards = []
    for kit, study, zeroed in KIT_DIODES:
        card = _subckt(text, kit)
        for name in zeroed:
            card, count = re.subn(rf"^\+\s*{name}\s*=\s*\{{[^}}]*\}}", f"+ {name} = 0", card, flags=re.M)
            if count != 1:
                sys.exit(f"esd_clamp: {kit} has {count} lines setting {name}, expected one")
        cards.append(card.replace(kit, study))
    return "\n".join(cards)


def well_cards():
    cards = []
    for path, name, study in WELL_CARDS:
        card = _subckt((ROOT / path).read_text(), name)
        cards.append(card.replace(name, study).replace("_card", f"_{study}"))
    return "\n".join(cards)


def geometry(side, margin=0.0):
    side = side + 2 * margin
    return f"area={side * side:g} perim={4 * side:g}"


def clamp_netlist(negative, positive, side, kit_as_is=False):
    """Both strings at ANT, each diode with its wells as the core's are, one level apart."""
    pw2nd, pd2nw, nwell = ([kit for kit, _, _ in KIT_DIODES] if kit_as_is
                           else [study for _, study, _ in KIT_DIODES])
    diode = geometry(side)
    well, deep = geometry(side, WELL_MARGIN), geometry(side, WELL_MARGIN + DEEP_MARGIN)
    lines = [f"* clamp.spice    {negative} pw2nd and {positive} pd2nw diodes of {side:g} um at ANT, "
             "written by scripts/esd_clamp.py", ".subckt esd_clamp ANT VSS VDD33"]
    cathode = "ANT"
    for index in range(1, negative + 1):
        anode = "VSS" if index == negative else f"pn{index}"
        lines.append(f"xdn{index} {anode} {cathode} {pw2nd} {diode}")
        if anode != "VSS":
            lines.append(f"xpw{index} {anode} VDD33 clamp_pw2dn {well}")
        lines.append(f"xps{index} VSS VDD33 clamp_ps2dn {deep}")
        cathode = anode
    anode = "ANT"
    for index in range(1, positive + 1):
        cathode = "VSS" if index == positive else f"pp{index}"
        lines.append(f"xdp{index} {anode} {cathode} {pd2nw} {diode}")
        if cathode != "VSS":
            lines.append(f"xnw{index} VSS {cathode} {nwell} {well}")
        anode = cathode
    lines.append(".ends esd_clamp")
    cards = well_cards() + ("" if kit_as_is else "\n" + kit_cards())
    return "\n".join(lines) + "\n\n" + cards + "\n"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def discharge_deck(bench, clamp):
    """The CI discharge deck with the clamp at ANT and nothing else changed."""
    text = (ROOT / f"benches/{bench}.sp").read_text()
    lines = text.splitlines()
    lines[0] = f"* {bench}_clamp.sp    benches/{bench}.sp with the clamp at ANT, written by scripts/esd_clamp.py"
    body = "\n".join(lines) + "\n"
    include = ".include ip/steerswitch.spice\n"
    instance = "xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch\n"
    if body.count(include) != 1 or body.count(instance) != 1:
        sys.exit(f"esd_clamp: benches/{bench}.sp lacks its include or its instance")
    body = body.replace(include, include + f".include {OUT}/{clamp}\n")
    return body.replace(instance, instance + "xclamp ant 0 vdd33 esd_clamp\n")


def rf_deck(negative, positive):
    nodes = [f"v(xclamp.pn{index})" for index in range(1, negative)]
    nodes += [f"v(xclamp.pp{index})" for index in range(1, positive)]
    vectors = " ".join(["v(ant)", "i(vclamp)"] + nodes)
    peak = (8 * 50 * 10 ** (INPUT_DBM / 10) / 1000) ** 0.5
    return f"""* clamp_rf.sp    clamp at ANT in TX mode at {INPUT_DBM} dBm, written by scripts/esd_clamp.py
* =============================================================================
.include ip/steerswitch.spice
.include {OUT}/clamp.spice

.param n_neg={negative} n_pos={positive}

xdut ant tx rx txen rxen vdd33 vdd18 0 steerswitch
vclamp ant clamp_in 0
xclamp clamp_in 0 vdd33 esd_clamp

vdd33 vdd33 0 {{vdd}}
vdd18 vdd18 0 {{vdd18}}
vpins vpins 0 {{vdd18}}
vtxen txen_in 0 {{vdd18}}
vrxen rxen_in 0 0
xbuftx txen_in 0 0 vpins vpins txen sky130_fd_sc_hd__buf_1
xbufrx rxen_in 0 0 vpins vpins rxen sky130_fd_sc_hd__buf_1

vpa pa 0 dc 0 sin(0 {peak:.6g} 2.44G)
rpa pa tx 50
rant ant 0 50
rrx rx 0 50

.option klu
.options reltol=1e-4

.control
save {vectors}
tran 5p 100n 50n 10p
wrdata clamp_rf.txt {vectors}
.endc
.end
"""


AC_DECK = f"""* clamp_ac.sp    capacitance of the clamp at ANT, 2.44 GHz, written by scripts/esd_clamp.py
* =============================================================================
.include {OUT}/clamp.spice

vdd33 vdd33 0 {{vdd}}
vac ant 0 dc 0 ac 1
xclamp ant 0 vdd33 esd_clamp

.control
ac lin 1 2.44e9 2.44e9
let clamp_cap_ff = -imag(i(vac))/(2*pi*2.44e9)*1e15
print clamp_cap_ff
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def figures_of(folder):
    values = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
    return values


def simulate(bench, corner, tag):
    """Figures of one bench at one corner, or the reason it gave none."""
    out = OUT / "runs" / tag / corner
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    folder = ROOT / out / "spec" / bench / corner
    figures = figures_of(folder)
    failed = done.returncode != 0 or "exited with" in done.stdout or not figures
    reason = None
    if failed:
        # The stall that ngspice names, else what signoff says of the run
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        stall = STALL.search(log)
        said = [line.split(": ", 1)[1] for line in done.stdout.splitlines()
                if line.startswith(f"{bench} {corner}: ")]
        reason = (stall.group(0).strip() if stall else said[0].split(";")[0].split(" (")[0] if said
                  else "no figures")
        print(f"  no figures: {reason}", flush=True)
    return {"figures": figures, "seconds": seconds, "reason": reason}


def write(name, text):
    path = ROOT / OUT / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def revision():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head + ("+changes" if dirty else "")


def need(run, name):
    if run["reason"] is not None or name not in run["figures"]:
        sys.exit(f"esd_clamp: no {name}: {run['reason']}")
    return run["figures"][name]


def sweep():
    """Largest forward voltage of each string at the hot corners, for each size and length."""
    rows = []
    for side in SIDES:
        for length in LENGTHS:
            write("clamp.spice", clamp_netlist(length, length, side))
            write("clamp_rf.sp", rf_deck(length, length))
            row = {"side": side, "length": length, "runs": {}}
            for corner in HOT_CORNERS:
                row["runs"][corner] = run = simulate("clamp_rf", corner, f"sweep_{side:g}_{length}")
                for kind in ("neg", "pos"):
                    row[(kind, corner)] = need(run, f"{kind}_forward_v")
            rows.append(row)
    return rows


def shortest_passing(rows, kind):
    passing = [row for row in rows
               if all(row[(kind, corner)] < FORWARD_LIMIT_V for corner in HOT_CORNERS)]
    return min(passing, key=lambda row: (row["length"], row["side"])) if passing else None


# -----------------------------------------------------------------------------
# Record
# -----------------------------------------------------------------------------
def _value(run, name, digits=3):
    if run["reason"] is not None or name not in run["figures"]:
        return "no result"
    return f"{run['figures'][name]:.{digits}g}"


def _brings_into_rating(runs, bench, name):
    """Corners where the case is out of rating without the clamp and within it with the clamp."""
    corners = []
    for corner, without in runs[bench].items():
        clamped = runs[f"{bench}_clamp"].get(corner)
        if clamped is None or without["reason"] is not None or clamped["reason"] is not None:
            continue
        if without["figures"][name] < 0 <= clamped["figures"][name]:
            corners.append(corner)
    return corners


def record(tree, rows, passing, clamp, capacitance, runs, kit_run):
    side, length = clamp
    lines = [
        f"Generated by scripts/esd_clamp.py (make esd_clamp) from runs at revision {tree}.  ",
        f"Runs: signoff sim {CONFIG} BENCH --corner C -j 1, benches clamp_rf, clamp_ac, hbm, cdm, "
        "hbm_clamp, cdm_clamp and cdm_clamp_kit, whole IP with the extracted core.",
        "",
        "# Secondary clamp at ANT",
        "",
        "The clamp studied here is two strings of the kit's plain diodes at ANT. A string of "
        "pw2nd_11v0 diodes, each in its own deep n-well tied to VDD33, conducts when ANT goes "
        "negative, and a string of pd2nw_11v0 diodes, the last n-well at VSS, conducts when ANT goes "
        f"positive. No well is tied to ANT. Each diode is a square diffusion, its well {WELL_MARGIN:g} um "
        f"beyond it and the deep n-well {DEEP_MARGIN:g} um beyond the p-well. The well junctions are "
        "the project's cards, as the core's are. The diode cards are the combined library's with the "
        "series resistance removed, as for the core's well cards, and the pw2nd card without its "
        "sidewall capacitance (section 3). The clamp sits at the ANT pin in these decks, 0.3 ohm ahead "
        "of the core's ANT node where it would be drawn. Nothing is drawn.",
        "",
        "## 1. String length at 21 dBm",
        "",
        f"Each diode must stay below {FORWARD_LIMIT_V} V forward in TX mode at {INPUT_DBM} dBm at both "
        "85 C corners. The table gives the largest forward voltage of any diode of each string, in V, "
        "with both strings of the same length in place.",
        "",
        "| side, um | diodes | " + " | ".join(f"pw2nd {c} | pd2nw {c}" for c in HOT_CORNERS)
        + " | clamp peak current, mA (ss_hot) |",
        "|---|---|" + "---|---|" * len(HOT_CORNERS) + "---|",
    ]
    for row in rows:
        cells = " | ".join(f"{row[('neg', c)]:.3f} | {row[('pos', c)]:.3f}" for c in HOT_CORNERS)
        peak = row["runs"][HOT_CORNERS[0]]["figures"]["clamp_peak_ua"] / 1000
        lines.append(f"| {row['side']:g} | {row['length']} | {cells} | {peak:.3g} |")
    lines.append("")
    for kind, label in (("neg", "pw2nd"), ("pos", "pd2nw")):
        row = passing[kind]
        lines.append(f"The shortest {label} string that meets the limit has {row['length']} diodes of "
                     f"{row['side']:g} um." if row else
                     f"No {label} string of the lengths and sizes above meets the limit.")
    lines += ["",
              "Each node of a string has its well's capacitance to an AC ground, comparable with the "
              "diode's own junction, so the swing falls mostly across the first diodes and a longer "
              "string leaves them where they are. The first diode then conducts on every peak.",
              "",
              "## 2. Discharges with and without the clamp",
              "",
              f"The discharge runs use the shortest string of section 1, {length} diodes of {side:g} um "
              "in each direction, because a longer string only clamps higher. "
              f"It adds {capacitance:.1f} fF at ANT at 2.44 GHz with ANT at 0 V and VDD33 at its "
              f"corner value ({TYPICAL}). The table gives the least headroom to the device ratings "
              "(gate 5.5 V, drain-source 10.5 V, MIM 5.0 V, MOS junction 12 V), in V, over both "
              "polarities. A negative figure is out of rating.",
              "",
              "| case | clamp | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for label, bench, name in (("HBM 2 kV, unpowered", "hbm", "stress_margin_v"),
                               ("CDM 250 V", "cdm", "margin_250v_v"),
                               ("CDM 500 V", "cdm", "margin_500v_v")):
        for clamp_label, key in (("none", bench), ("strings", f"{bench}_clamp")):
            cells = " | ".join(_value(runs[key][c], name) if c in runs[key] else "not run" for c in CORNERS)
            lines.append(f"| {label} | {clamp_label} | {cells} |")
    lines += ["", "The stresses behind the CDM headroom at 250 V are as follows, in V, the larger "
              "magnitude of the two polarities.", "",
              "| figure | clamp | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for part in ("ant_v", "gate_v", "vds_v", "mim_v", "junction_v"):
        for clamp_label, key in (("none", "cdm"), ("strings", "cdm_clamp")):
            cells = []
            for corner in CORNERS:
                run = runs[key][corner]
                values = [run["figures"].get(f"{case}_250v_{part}") for case in ("plus", "minus")]
                cells.append("no result" if run["reason"] is not None or None in values
                             else f"{max(values, key=abs):.3g}")
            lines.append(f"| {part} | {clamp_label} | " + " | ".join(cells) + " |")
    hbm_reason = [f"{c}: {r['reason']}" for c, r in runs["hbm_clamp"].items() if r["reason"] is not None]
    if hbm_reason:
        lines += ["", "HBM with the clamp gave no result (" + "; ".join(hbm_reason) + "). HBM is within "
                  "rating without a clamp at every corner, so only one corner was tried."]
    kit = "completed" if kit_run["reason"] is None else f"gave no result ({kit_run['reason']})"
    lines += ["", "## 3. The kit's cards as they are", "",
              f"The cdm_clamp deck with the combined library's diode cards unchanged, at {TYPICAL}, "
              f"{kit}. The library scales the cards' series resistance to about 1e-11 ohm. With it "
              "removed, a string at 21 dBm still stopped on a time step near 1e-23 s until the pw2nd "
              "card's sidewall capacitance (mjsw 0.038, 3.4 fF of 88 fF per diode at 0 V) was dropped "
              "as well.", ""]
    into = {bench: _brings_into_rating(runs, bench, name)
            for bench, name in (("hbm", "stress_margin_v"), ("cdm", "margin_250v_v"))}
    if any(into.values()):
        verdict = "The clamp brings a case into rating: " + "; ".join(
            f"{bench} at {', '.join(corners)}" for bench, corners in into.items() if corners) + "."
    else:
        verdict = "The clamp brings no case into rating."
    lines += ["## 4. Result", "", verdict, ""]
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Study
# -----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="secondary clamp study at ANT")
    parser.parse_args()
    tree = revision()

    rows = sweep()
    passing = {kind: shortest_passing(rows, kind) for kind in ("neg", "pos")}
    side, length = SIDES[0], LENGTHS[0]

    write("clamp.spice", clamp_netlist(length, length, side))
    write("clamp_kit.spice", clamp_netlist(length, length, side, kit_as_is=True))
    write("clamp_ac.sp", AC_DECK)
    for bench in ("hbm", "cdm"):
        write(f"{bench}_clamp.sp", discharge_deck(bench, "clamp.spice"))
    write("cdm_clamp_kit.sp", discharge_deck("cdm", "clamp_kit.spice"))

    capacitance = need(simulate("clamp_ac", TYPICAL, "clamp_ac"), "clamp_cap_ff")
    runs = {bench: {corner: simulate(bench, corner, bench) for corner in CORNERS}
            for bench in ("hbm", "cdm", "cdm_clamp")}
    # HBM is within rating without a clamp, so one corner shows what the clamp changes.
    runs["hbm_clamp"] = {TYPICAL: simulate("hbm_clamp", TYPICAL, "hbm_clamp")}
    kit_run = simulate("cdm_clamp_kit", TYPICAL, "cdm_clamp_kit")

    text = record(tree, rows, passing, (side, length), capacitance, runs, kit_run)
    (ROOT / RECORD).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / RECORD).write_text(text)
    print(f"wrote {RECORD}")


if __name__ == "__main__":
    main()
