#!/usr/bin/env python3
# =============================================================================
# well_chain.py    extracted well capacitors against the junction cards
# =============================================================================
import math
import os
import re
import subprocess
import sys

FREQUENCY = 1e6
BIAS_V = 3.3
KIT = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")


def magic_caps(netlist):
    """Fixed capacitors of the extracted netlist, keyed by the sorted pair of nets."""
    caps = {}
    for line in open(netlist):
        fields = line.split()
        if fields and fields[0].upper().startswith("C") and len(fields) >= 4:
            value = float(re.sub(r"[fF]$", "e-15", fields[3]))
            key = tuple(sorted(fields[1:3]))
            caps[key] = caps.get(key, 0.0) + value
    return caps


def card_caps(wells, workdir):
    """Small-signal capacitance of each junction card at 0 V and at bias, from ngspice."""
    lines = ["* well junction cards at tt",
             f".lib {KIT} tt",
             ".include ip/pw2dn_junction.spice",
             ".include ip/ps2dn_junction.spice"]
    probes = []
    for name, (pw_area, pw_perim, dn_area, dn_perim) in wells.items():
        for bias in (0.0, BIAS_V):
            tag = f"{name}_{int(bias * 10)}"
            lines += [f"vpw_{tag} dn_pw_{tag} 0 dc {bias} ac 1",
                      f"xpw_{tag} 0 dn_pw_{tag} pw2dn_junction area={pw_area} perim={pw_perim}",
                      f"vps_{tag} dn_ps_{tag} 0 dc {bias} ac 1",
                      f"xps_{tag} 0 dn_ps_{tag} ps2dn_junction area={dn_area} perim={dn_perim}"]
            probes += [f"vpw_{tag}", f"vps_{tag}"]
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    lines += [f"print imag({p}#branch)" for p in probes]
    lines += [".endc", ".end"]
    deck = os.path.join(workdir, "well_chain.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True)
    if run.returncode:
        raise SystemExit(run.stdout + run.stderr)
    values = {}
    for probe in probes:
        found = re.search(rf"imag\({probe}#branch\)\s*=\s*(\S+)", run.stdout)
        if not found:
            raise SystemExit(f"ngspice printed no current for {probe}")
        values[probe] = abs(float(found.group(1))) / (2 * math.pi * FREQUENCY)
    return values


def series(a, b):
    return a * b / (a + b)


def main():
    layout = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    netlist = sys.argv[2] if len(sys.argv) > 2 else "build/extracted/sw_core.spice"
    wells = {}
    for line in open(os.path.join(layout, "wells.txt")):
        if not line.startswith("#"):
            name, *numbers = line.split()
            wells[name] = tuple(float(n) for n in numbers)
    caps = magic_caps(netlist)
    cards = card_caps(wells, layout)

    print(f"{'array':<6} {'source':<28} {'pw-dnw fF':>10} {'dnw-sub fF':>11} {'chain fF':>9}")
    for name in wells:
        number = name[-1]
        pw = caps[tuple(sorted((f"PW{number}", f"DNW{number}")))]
        dn = caps[tuple(sorted((f"DNW{number}", "VSS")))]
        print(f"{name:<6} {'Magic, extracted':<28} {pw * 1e15:10.1f} {dn * 1e15:11.1f} "
              f"{series(pw, dn) * 1e15:9.1f}")
        for bias in (0.0, BIAS_V):
            tag = f"{name}_{int(bias * 10)}"
            pw, dn = cards[f"vpw_{tag}"], cards[f"vps_{tag}"]
            print(f"{name:<6} {f'cards, tt, dnw at {bias:.1f} V':<28} {pw * 1e15:10.1f} "
                  f"{dn * 1e15:11.1f} {series(pw, dn) * 1e15:9.1f}")


if __name__ == "__main__":
    main()
