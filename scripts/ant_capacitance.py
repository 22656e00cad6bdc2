#!/usr/bin/env python3
# =============================================================================
# ant_capacitance.py    loss cost of shunt capacitance added at ANT
# =============================================================================
import argparse
import csv
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import datasheet  # noqa: E402
from scripts.datasheet import RunError  # noqa: E402
from steerswitch import MeasurementError, sparams, touchstone  # noqa: E402
from steerswitch.spice_data import read_figures  # noqa: E402

RUN      = Path("build/signoff/steerswitch")
CONFIG   = Path("signoff/steerswitch.toml")
OUT      = Path("build/datasheet")
NAME     = "ant_capacitance"
TOP_FF   = 500.0
STEP_FF  = 10.0
TYPICAL  = datasheet.TYPICAL

# figure of steerswitch.sparams, aim row, label
FIGURES = [("tx_il_band_worst_db", "tx_loss_goal", "TX-mode loss"),
           ("rx_il_band_worst_db", "rx_loss_goal", "RX-mode loss"),
           ("through_return_loss_db", "return_loss", "through-port return loss")]

# The post prints six significant digits, so the own figure is rounded alike
# before it is compared.
PRINTED_FORMAT = ".6g"
AGREEMENT_DB   = 1e-6


# -----------------------------------------------------------------------------
# Shunt capacitor at ANT
# -----------------------------------------------------------------------------
def shunt_two_port(frequency, farad, z0=50.0):
    """Ideal capacitor to ground between two z0 ports, in closed form."""
    normalized = 2j * np.pi * frequency.f * farad * z0
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = -normalized / (2 + normalized)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (2 + normalized)
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def with_shunt(network, farad):
    """The three-port with `farad` from ANT (its first port) to ground; ports stay ANT, TX, RX."""
    shunted = skrf.network.connect(shunt_two_port(network.frequency, farad), 1, network, 0)
    shunted.port_names = list(touchstone.PORTS)
    return shunted


def figures_with(networks, farad):
    """The three figures of steerswitch.sparams with `farad` added at ANT."""
    values = sparams.figures(with_shunt(networks["tx"], farad), with_shunt(networks["rx"], farad))
    return {figure: values[figure] for figure, _, _ in FIGURES}


# -----------------------------------------------------------------------------
# Run folder
# -----------------------------------------------------------------------------
def read_networks(run, corner):
    folder = datasheet.run_folder(run, "sparams", corner)
    return {mode: touchstone.read(folder / f"{mode}_mode.s3p") for mode in datasheet.MODES}


def check_printed(run, corner, own):
    """Fail unless the zero-capacitance figures match what the run's post printed."""
    path = datasheet.run_folder(run, "sparams", corner) / "post.log"
    printed = read_figures(path, [figure for figure, _, _ in FIGURES])
    for figure, value in own.items():
        rounded = float(format(value, PRINTED_FORMAT))
        if not abs(rounded - printed[figure]) <= AGREEMENT_DB:
            raise RunError(f"{path}: {figure} printed {printed[figure]:g} dB, "
                           f"the Touchstone files give {value:.6f} dB")


def aims(rows):
    """{figure: (limit, sense)} of the aim rows; sense is 'max' or 'min'."""
    found = {}
    for figure, row_name, _ in FIGURES:
        row = rows.get(row_name)
        if row is None:
            raise RunError(f"the configuration has no row {row_name}")
        if row["figure"] != f"sparams.{figure}":
            raise RunError(f"row {row_name} reads {row['figure']}, not sparams.{figure}")
        senses = [sense for sense in ("max", "min") if sense in row]
        if len(senses) != 1:
            raise RunError(f"row {row_name} needs exactly one of min and max")
        found[figure] = (float(row[senses[0]]), senses[0])
    return found


def run_revision(run):
    try:
        return datasheet.revision(Path(run).resolve())
    except RunError:
        return "unknown, not in a git checkout"


# -----------------------------------------------------------------------------
# Sweep and aims
# -----------------------------------------------------------------------------
def sweep(networks, capacitances_ff):
    return [figures_with(networks, value * 1e-15) for value in capacitances_ff]


def aim_reached_ff(networks, figure, limit, sense, top_ff=TOP_FF, step_ff=STEP_FF):
    """Added capacitance at which `figure` reaches its aim; 0 if missed with none, None if not by top_ff."""
    def margin(value_ff):
        value = figures_with(networks, value_ff * 1e-15)[figure]
        return limit - value if sense == "max" else value - limit

    if margin(0.0) < 0:
        return 0.0
    grid = np.arange(0.0, top_ff + step_ff / 2, step_ff)
    for low, high in zip(grid[:-1], grid[1:]):
        if margin(high) <= 0:
            return float(brentq(margin, low, high, xtol=1e-6))
    return None


def _first_key(value_ff):
    return np.inf if value_ff is None else value_ff


def _aim_text(value_ff, top_ff=TOP_FF):
    if value_ff is None:
        return f"not reached within {top_ff:g} fF"
    if value_ff == 0:
        return "missed with nothing added"
    return f"{value_ff:.1f} fF"


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------
def write_table(path, capacitances_ff, curves, header):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        for line in header:
            file.write(f"# {line}\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["corner", "added_ff"] + [figure for figure, _, _ in FIGURES])
        for corner, values in curves.items():
            for added, row in zip(capacitances_ff, values):
                writer.writerow([corner, f"{added:g}"] + [f"{row[figure]:.6g}" for figure, _, _ in FIGURES])
    return path


def draw(path, capacitances_ff, curves, limits, worst, title):
    figure, axes = datasheet._figure(1, 2)
    loss_axis, return_axis = axes[0]
    styles = {TYPICAL: "-", worst: "--"}
    for corner, values in curves.items():
        for (name, _, label), colour in zip(FIGURES, ("tab:blue", "tab:red", "tab:green")):
            axis = return_axis if name == "through_return_loss_db" else loss_axis
            axis.plot(capacitances_ff, [row[name] for row in values], styles[corner], color=colour,
                      label=f"{label}, {corner}" + (" (worst)" if corner == worst and corner != TYPICAL else ""))
    for (name, _, label), colour in zip(FIGURES, ("tab:blue", "tab:red", "tab:green")):
        axis = return_axis if name == "through_return_loss_db" else loss_axis
        axis.axhline(limits[name][0], color=colour, linestyle=":", linewidth=0.8)
    loss_axis.set_title("Insertion loss (dotted: aims)")
    loss_axis.set_ylabel("insertion loss (dB)")
    return_axis.set_title("Through-port return loss (dotted: aim)")
    return_axis.set_ylabel("return loss (dB)")
    for axis in (loss_axis, return_axis):
        axis.set_xlabel("capacitance added from ANT to VSS (fF)")
        axis.set_xlim(0, capacitances_ff[-1])
        axis.grid(True, alpha=0.3)
        axis.legend(loc="best")
    figure.suptitle(title)
    return datasheet._save(figure, path)


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Loss and return loss against shunt capacitance at ANT.")
    parser.add_argument("--run", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--config", type=Path, default=CONFIG, help=f"configuration (default {CONFIG})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"folder for the PNG and CSV (default {OUT})")
    parser.add_argument("--at", type=float, action="append", default=[], metavar="FF",
                        help="also print the figures with this capacitance added, in fF")
    arguments = parser.parse_args(argv)

    try:
        corners, rows = datasheet.read_config(arguments.config)
        limits = aims(rows)
        networks, zero = {}, {}
        for corner in corners:
            networks[corner] = read_networks(arguments.run, corner)
            zero[corner] = figures_with(networks[corner], 0.0)
            check_printed(arguments.run, corner, zero[corner])
        worst = max(corners, key=lambda corner: zero[corner]["rx_il_band_worst_db"])
        shown = list(dict.fromkeys([TYPICAL, worst]))
        sources = {datasheet.netlist_of(datasheet.run_folder(arguments.run, "sparams", corner)) for corner in shown}

        capacitances_ff = np.arange(0.0, TOP_FF + STEP_FF / 2, STEP_FF)
        curves = {corner: sweep(networks[corner], capacitances_ff) for corner in shown}
        reached = {corner: {figure: aim_reached_ff(networks[corner], figure, *limits[figure])
                            for figure, _, _ in FIGURES} for corner in corners}
        extra = {corner: {value: figures_with(networks[corner], value * 1e-15) for value in arguments.at}
                 for corner in shown}
    except (RunError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    revision = run_revision(arguments.run)
    made_by = f"run {arguments.run} (revision {revision})"
    title = (f"Band-worst loss and return loss against capacitance added at ANT, "
             f"{datasheet._netlist_text(sources)}, tt (solid) and worst corner {worst} (dashed), {made_by}")
    header = [f"Written by scripts/ant_capacitance.py from {made_by}.",
              f"Figures of steerswitch.sparams over 2.400 to 2.4835 GHz, at {' and '.join(shown)}, "
              f"with an ideal capacitor from ANT to ground. The worst corner, {worst}, has the largest "
              "band-worst RX loss with nothing added."]
    picture = draw(arguments.out / f"{NAME}.png", capacitances_ff, curves, limits, worst, title)
    table = write_table(arguments.out / f"{NAME}.csv", capacitances_ff, curves, header)

    print(f"read {made_by}, worst corner {worst}")
    for corner in corners:
        print(f"{corner}: zero added agrees with post.log: "
              + ", ".join(f"{figure} {zero[corner][figure]:.6g}" for figure, _, _ in FIGURES))
    for figure, _, label in FIGURES:
        limit, sense = limits[figure]
        bound = "at most" if sense == "max" else "at least"
        first = min(corners, key=lambda corner: _first_key(reached[corner][figure]))
        print(f"{worst}: {label} aim ({bound} {limit:g} dB) reached at {_aim_text(reached[worst][figure])}, "
              f"first at {first}: {_aim_text(reached[first][figure])}")
    for corner in shown:
        for value, found in extra[corner].items():
            print(f"{corner} with {value:g} fF: "
                  + ", ".join(f"{figure} {found[figure]:.4f}" for figure, _, _ in FIGURES))
    for path in (picture, table):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
