#!/usr/bin/env python3
# =============================================================================
# datasheet.py    datasheet pictures and table from a sign-off run
# =============================================================================
import argparse
import csv
import hashlib
import textwrap
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from steerswitch import MeasurementError, post, tone, touchstone  # noqa: E402
from steerswitch.deck import load_vectors, parameter, read_deck  # noqa: E402
from steerswitch.spice_data import figures_in  # noqa: E402

RUN           = Path("build/signoff/steerswitch")
CONFIG        = Path("signoff/steerswitch.toml")
PICTURES      = Path("doc/datasheet")
TABLE         = Path("build/datasheet/characteristics.md")
TYPICAL       = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER  = ["corner", "input_dbm", "gain_db"]

# A harmonic closer than this to the floor of its own waveform is refused
HARMONIC_MARGIN_DB = 10.0

# A figure that the post flags as a lower bound where its sweep ends
BOUND_FLAGS = {"compression.p1db_dbm": "p1db_is_lower_bound"}

# Agreement between values.csv and the figure printed in the run folder
PRINTED_DIGITS_REL = 1e-5

BAND_HZ      = (2.400e9, 2.4835e9)
PORTS        = ("ANT", "TX", "RX")
MODES        = ("tx", "rx")
SETTLE_NAMES = {"pd_tx": "power-down to TX", "pd_rx": "power-down to RX",
                "tx_rx": "TX to RX", "rx_tx": "RX to TX"}
PIXELS       = (700, 450)
DPI          = 100


class RunError(Exception):
    """A run folder lacks or garbles something the datasheet needs."""


# -----------------------------------------------------------------------------
# Datasheet figures beyond the rows
# -----------------------------------------------------------------------------
# bench, figure, characteristic, unit
FIGURES = [
    ("sparams", "tx_il_band_worst_db", "TX-mode insertion loss, worst over 2.400 to 2.4835 GHz", "dB"),
    ("sparams", "rx_il_band_worst_db", "RX-mode insertion loss, worst over the band", "dB"),
    ("sparams", "tx_iso_band_worst_db", "TX-to-RX isolation in TX mode, worst over the band", "dB"),
    ("sparams", "rx_iso_band_worst_db", "TX-to-RX isolation in RX mode, worst over the band", "dB"),
] + [
    ("sparams", f"{mode}_mode_{port.lower()}_return_loss_band_worst_db",
     f"{mode.upper()}-mode return loss at {port}, worst over the band", "dB")
    for mode in MODES for port in PORTS
] + [
    ("sparams", "rx_mode_rx_resistance_ohm", "Resistance at RX seen by the LNA, RX mode, 2.44 GHz", "ohm"),
    ("sparams", "rx_mode_rx_reactance_ohm", "Reactance at RX seen by the LNA, RX mode, 2.44 GHz", "ohm"),
    ("sparams", "tx_mode_rx_resistance_ohm", "Resistance at RX seen by the LNA, TX mode, 2.44 GHz", "ohm"),
    ("sparams", "tx_mode_rx_reactance_ohm", "Reactance at RX seen by the LNA, TX mode, 2.44 GHz", "ohm"),
    ("compression", "gain_drop_24dbm_db", "TX-mode gain drop at 24 dBm against 12 dBm", "dB"),
    ("compression", "h2_18dbm_dbc", "Second harmonic at ANT, 18 dBm at TX", "dBc"),
    ("compression", "h3_18dbm_dbc", "Third harmonic at ANT, 18 dBm at TX", "dBc"),
    ("compression", "harmonic_floor_18dbm_dbc",
     "Floor of the harmonic reading at 18 dBm, resampling and bins between harmonics", "dBc"),
] + [
    ("settling", f"{case}_settle_us", f"Settling to 0.1 dB, {name}", "us") for case, name in SETTLE_NAMES.items()
] + [
    ("powerup", "idd_pd_ua", "Static current, both supplies, power-down", "uA"),
    ("powerup", "idd_rx_ua", "Static current, both supplies, RX mode", "uA"),
    ("powerup", "idd_tx_ua", "Static current, both supplies, TX mode", "uA"),
    ("powerup", "idd_vdd18_absent_ua", "Static current, VDD33 up and VDD18 absent", "uA"),
    ("powerup", "idd_least_ua", "Smallest static current reading, whose sign shows the reading's floor", "uA"),
    ("compression", "ant_dc_18dbm_mv", "DC at ANT with 18 dBm at TX, TX mode", "mV"),
    ("compression", "tx_dc_18dbm_mv", "DC at TX with 18 dBm at TX, TX mode", "mV"),
    ("compression", "gate_stress_21dbm_v", "Peak gate-source or gate-drain voltage at 21 dBm", "V"),
    ("turnaround", "pa_rx_final_dbm", "Power at RX in RX mode with 18 dBm still at TX", "dBm"),
    ("model", "rx_il_err_db", "Model against transistors, RX-mode insertion loss over the band", "dB"),
    ("model", "tx_iso_err_db", "Model against transistors, TX-mode isolation over the band", "dB"),
    ("model", "rx_iso_err_db", "Model against transistors, RX-mode isolation over the band", "dB"),
    ("model", "gain_drop_18dbm_model_db", "Model, TX-mode gain drop at 18 dBm against 12 dBm", "dB"),
    ("model", "gain_drop_24dbm_model_db", "Model, TX-mode gain drop at 24 dBm against 12 dBm", "dB"),
    ("model", "model_settle_us", "Model, settling to 0.1 dB, worst mode change", "us"),
    ("model", "model_both_on_ns", "Model, time both series switches conduct on short pin pulses", "ns"),
]

# Model figures; the other figures of the model bench are the transistors'
MODEL_SOURCES = {(bench, figure): "model" for bench, figure, _, _ in FIGURES
                 if bench == "model" and ("_model_" in figure or figure.startswith("model_"))}
MODEL_SOURCES.update({(bench, figure): "model against extracted" for bench, figure, _, _ in FIGURES
                      if bench == "model" and figure.endswith("_err_db")})


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------
def read_config(path, root=ROOT):
    """Corner names and {row: settings} of a configuration and the files it includes."""
    corners, rows, seen = [], {}, set()

    def load(file):
        file = Path(file)
        if file in seen:
            return
        seen.add(file)
        try:
            text = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise RunError(f"{file}: configuration is missing") from None
        except tomllib.TOMLDecodeError as error:
            raise RunError(f"{file}: not readable TOML ({error})") from None
        included = text.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            load(root / name)
        corners.extend(corner["name"] for corner in text.get("corner", []))
        for row in text.get("spec", []):
            rows[row["name"]] = row

    load(path)
    if TYPICAL not in corners:
        raise RunError(f"{path}: no corner {TYPICAL}")
    return corners, rows


def read_report(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise RunError(f"{path}: report is missing")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise RunError(f"{path}: not readable JSON ({error})") from None
    for key in ("name", "verdict", "checks", "inputs"):
        if key not in report:
            raise RunError(f"{path}: no {key!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise RunError(f"{path}: no spec check with items")
    report["spec_items"] = {item["name"]: item for item in spec["items"]}
    return report


def read_values(run):
    """{row: {where: (value, unit, netlist)}} from the run's spec/values.csv."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: values are missing")
    with path.open(newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: value is not finite")
        if where in values.setdefault(row, {}):
            raise RunError(f"{path}:{number}: {row} at {where} is given twice")
        values[row][where] = (value, unit, netlist)
    return values


def run_folder(run, bench, where):
    """Run folder of one bench at a corner or sample ("tt sample 3")."""
    folder = Path(run) / "spec" / bench / where.replace(" ", "_")
    if not folder.is_dir():
        raise RunError(f"{folder}: no run folder for {bench} at {where}")
    return folder


def printed_figures(folder, names):
    """{name: value} that the deck and its post printed in a run folder; each of `names` must be found."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = Path(folder) / log
        if path.is_file():
            try:
                found.update(figures_in(path, names))
            except MeasurementError as error:
                raise RunError(str(error)) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{folder}: no value printed for {', '.join(missing)}")
    return found


def netlist_of(folder):
    """'extracted' or 'schematic', from the switch core that the run simulated."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise RunError(f"{path}: cell netlist is missing")
    text = path.read_text()
    if not re.search(r"^\.subckt\s+sw_core\b", text, re.MULTILINE | re.IGNORECASE):
        raise RunError(f"{path}: holds no sw_core")
    return "extracted" if re.search(r"^\*\s*sw_core, extracted", text, re.MULTILINE) else "schematic"


def read_model_record(path, corners):
    """{corner: (input_dbm, gain_db)} from a model record, sorted by input power."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: model record is missing")
    with path.open(newline="") as file:
        lines = list(csv.reader(line for line in file if not line.startswith("#")))
    if not lines or [field.strip() for field in lines[0]] != MODEL_HEADER:
        raise RunError(f"{path}: header is not {','.join(MODEL_HEADER)}")
    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(MODEL_HEADER):
            raise RunError(f"{path}:{number}: {len(fields)} fields, expected {len(MODEL_HEADER)}")
        corner = fields[0].strip()
        if corner not in corners:
            raise RunError(f"{path}:{number}: unknown corner {corner!r}")
        try:
            power, gain = float(fields[1]), float(fields[2])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {','.join(fields)!r}") from None
        if not (math.isfinite(power) and math.isfinite(gain)):
            raise RunError(f"{path}:{number}: value is not finite")
        points.setdefault(corner, []).append((power, gain))
    if not points:
        raise RunError(f"{path}: no points")
    record = {}
    for corner, pairs in points.items():
        pairs.sort()
        powers = np.array([power for power, _ in pairs])
        if len(powers) < 2 or np.any(np.diff(powers) <= 0):
            raise RunError(f"{path}: {corner} needs two or more distinct input powers")
        record[corner] = (powers, np.array([gain for _, gain in pairs]))
    return record


def revision(root=ROOT):
    """Short commit of the tree, with '+changes' when it holds uncommitted changes."""
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise RunError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return head + ("+changes" if git("status", "--porcelain") else "")


def changed_inputs(report, root=ROOT):
    """Inputs of the run whose content now differs from the tree."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# -----------------------------------------------------------------------------
# Characteristics table
# -----------------------------------------------------------------------------
def _where_list(row, corners):
    if row.get("samples"):
        return [f"{TYPICAL} sample {index}" for index in range(1, int(row["samples"]) + 1)]
    return list(row.get("corners", corners))


def _agrees(first, second):
    return abs(first - second) <= PRINTED_DIGITS_REL * max(abs(first), abs(second)) + 1e-30


def _span(values, typical):
    return {"min": min(values), "typ": typical, "max": max(values)}


def _limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


# Benches whose figures are not those of one switch-core netlist
FIXED_SOURCES = {"model": "model against extracted", "logic_tb": "RTL and gate level",
                 "logic_flow": "routed decode", "junction": "well junction cards alone"}


def _sources(run, bench, wheres):
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    return ", ".join(sorted({netlist_of(run_folder(run, bench, where)) for where in wheres}))


def row_entries(run, corners, rows, values, report, partial=False):
    """One table entry for each row of the configuration."""
    entries, gaps = [], []
    for name, row in rows.items():
        bench, figure = row["figure"].split(".", 1)
        expected = _where_list(row, corners)
        found = values.get(name, {})
        entry = {"name": name, "about": row.get("about", name), "limit": _limit(row),
                 "unit": row.get("unit", "")}
        if not found:
            item = report["spec_items"].get(name)
            if item is not None and item.get("status") != "pass":
                entry["note"] = f"not measured: {item.get('text', item.get('status'))}"
                entries.append(entry)
                continue
            if not partial:
                raise RunError(f"row {name} has no value in the run")
            gaps.append(f"row {name}")
            continue

        unknown = sorted(set(found) - set(expected))
        if unknown:
            raise RunError(f"row {name}: values at {', '.join(unknown)}, which the configuration does not name")
        missing = [where for where in expected if where not in found]
        if missing and not partial:
            raise RunError(f"row {name}: no value at {', '.join(missing)}")
        if missing:
            gaps.append(f"row {name} at {', '.join(missing)}")
        wheres = [where for where in expected if where in found]
        for where in wheres:
            value, unit, _ = found[where]
            if unit != entry["unit"]:
                raise RunError(f"row {name}: unit {unit!r} at {where}, the configuration says {entry['unit']!r}")
            printed = printed_figures(run_folder(run, bench, where), [figure])[figure]
            if not _agrees(value, printed):
                raise RunError(f"row {name} at {where}: values.csv holds {value:g}, the run folder printed {printed:g}")

        numbers = [found[where][0] for where in wheres]
        if row.get("samples"):
            entry.update(_span(numbers, None))
            entry["where"] = f"{len(wheres)} mismatch samples at {TYPICAL}"
        else:
            entry.update(_span(numbers, found[TYPICAL][0] if TYPICAL in found else None))
            entry["where"] = _corner_text(wheres, corners)
        flag = BOUND_FLAGS.get(row["figure"])
        if flag:
            bounds = [where for where in wheres
                      if printed_figures(run_folder(run, bench, where), [flag])[flag] == 1]
            if bounds == wheres:
                entry["prefix"] = "≥ "
            elif bounds:
                entry["where"] += f"; a lower bound at {', '.join(bounds)}"
        entry["source"] = _sources(run, bench, wheres)
        entries.append(entry)
    return entries, gaps


def _corner_text(wheres, corners):
    if list(wheres) == list(corners) and len(corners) > 1:
        return f"{len(corners)} corners"
    return ", ".join(wheres)


def figure_entries(run, corners, partial=False, figures=FIGURES):
    """One table entry for each datasheet figure, read from the run folders' printed figures."""
    entries, gaps = [], []
    for bench, figure, about, unit in figures:
        readings, missing = {}, []
        for corner in corners:
            try:
                folder = run_folder(run, bench, corner)
            except RunError:
                if not partial:
                    raise
                missing.append(corner)
                continue
            source = MODEL_SOURCES.get((bench, figure)) or netlist_of(folder)
            readings[corner] = (printed_figures(folder, [figure])[figure], source)
        if not readings:
            gaps.append(f"{bench}.{figure} at every corner")
            continue
        if missing:
            gaps.append(f"{bench}.{figure} at {', '.join(missing)}")
        numbers = [value for value, _ in readings.values()]
        entry = {"name": f"{bench}.{figure}", "about": about, "limit": "", "unit": unit,
                 "where": _corner_text(readings, corners),
                 "source": ", ".join(sorted({source for _, source in readings.values()}))}
        entry.update(_span(numbers, readings[TYPICAL][0] if TYPICAL in readings else None))
        entries.append(entry)
    return entries, gaps


def check_harmonics(run, corners):
    """Refuse a harmonic that lies within HARMONIC_MARGIN_DB of its waveform's floor."""
    for corner in corners:
        folder = Path(run) / "spec" / "compression" / corner
        if not folder.is_dir():
            continue
        figures = printed_figures(folder, ["h2_18dbm_dbc", "h3_18dbm_dbc", "harmonic_floor_18dbm_dbc"])
        for name in ("h2_18dbm_dbc", "h3_18dbm_dbc"):
            if figures[name] < figures["harmonic_floor_18dbm_dbc"] + HARMONIC_MARGIN_DB:
                raise RunError(f"compression at {corner}: {name} {figures[name]:.1f} dBc reads the floor "
                               f"({figures['harmonic_floor_18dbm_dbc']:.1f} dBc)")


def _number(value, prefix=""):
    """Four significant digits, or three in exponent form for very small or large values."""
    if value is None:
        return ""
    if value == 0:
        return prefix + "0"
    magnitude = abs(value)
    if magnitude >= 1e5 or magnitude < 1e-3:
        return prefix + f"{value:.3g}"
    digits = max(0, 3 - int(math.floor(math.log10(magnitude))))
    return prefix + f"{value:.{digits}f}"


UNITS = {"us": "µs", "uA": "µA", "ua": "µA"}


def markdown(entries, header):
    lines = header + ["", "| characteristic | figure | limit | min | typ (tt) | max | unit | over | source |",
                      "|---|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        unit = UNITS.get(entry["unit"], entry["unit"])
        if "note" in entry:
            lines.append(f"| {entry['about']} | {entry['name']} | {entry['limit']} | | | | {unit} | "
                         f"| {entry['note']} |")
            continue
        low, typical, high = (_number(entry[key], entry.get("prefix", "")) for key in ("min", "typ", "max"))
        lines.append(f"| {entry['about']} | {entry['name']} | {entry['limit']} | {low} | {typical} | {high} | "
                     f"{unit} | {entry['where']} | {entry['source']} |")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Pictures
# -----------------------------------------------------------------------------
TITLE_CHARACTERS = 90


def _figure(rows=1, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.titlesize": 9, "legend.fontsize": 8})
    figure, axes = plt.subplots(rows, columns, figsize=(PIXELS[0] / DPI, PIXELS[1] / DPI), dpi=DPI,
                                layout="constrained", squeeze=False)
    return figure, axes


def _wrapped(text, width=TITLE_CHARACTERS):
    return "\n".join(textwrap.fill(line, width) for line in text.split("\n"))


def _save(figure, path):
    import matplotlib.pyplot as plt

    # Long titles are wrapped, because the picture is only 700 pixels wide.
    width = TITLE_CHARACTERS if len(figure.axes) == 1 else TITLE_CHARACTERS // 2
    for axis in figure.axes:
        if axis.get_title():
            axis.set_title(_wrapped(axis.get_title(), width))
    if figure.get_suptitle():
        figure.suptitle(_wrapped(figure.get_suptitle()))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    return path


COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "fs_cold": "tab:cyan",
           "ff_hot": "tab:orange"}


def _colour(corner):
    return COLOURS.get(corner, "tab:gray")


def networks(run, corners):
    """{corner: {mode: network}} from the sparams run folders."""
    found = {}
    for corner in corners:
        folder = run_folder(run, "sparams", corner)
        found[corner] = {}
        for mode in MODES:
            try:
                found[corner][mode] = touchstone.read(folder / f"{mode}_mode.s3p")
            except MeasurementError as error:
                raise RunError(str(error)) from None
    return found


def _band(network, values):
    frequency = network.frequency.f
    inside = (frequency >= BAND_HZ[0] - 1) & (frequency <= BAND_HZ[1] + 1)
    if frequency.min() > BAND_HZ[0] + 1e6 or frequency.max() < BAND_HZ[1] - 1e6:
        raise RunError("the sweep does not span 2.400 to 2.4835 GHz")
    return frequency[inside], values[inside]


def _db(network, to_port, from_port):
    row, column = PORTS.index(to_port), PORTS.index(from_port)
    return -20 * np.log10(np.maximum(np.abs(network.s[:, row, column]), 1e-15))


# mode, to, from, sense of worse
LOSS_PATHS = {"insertion loss": [("tx", "ANT", "TX", max), ("rx", "RX", "ANT", max)],
              "isolation": [("tx", "RX", "TX", min), ("rx", "RX", "TX", min)]}


def worst_corner(found, mode, to_port, from_port, sense):
    """Corner whose band-worst value of the path is worst, and that value."""
    worst = {corner: sense(_band(modes[mode], _db(modes[mode], to_port, from_port))[1])
             for corner, modes in found.items()}
    corner = sense(worst, key=lambda name: worst[name])
    return corner, float(worst[corner])


def _netlist_text(sources):
    return " and ".join(f"{source} core" for source in sorted(set(sources)))


def draw_sparams(run, corners, out):
    found = networks(run, corners)
    sources = [netlist_of(run_folder(run, "sparams", corner)) for corner in found]
    figure, axes = _figure(1, 2)
    picked = set()
    for axis, (title, paths) in zip(axes[0], LOSS_PATHS.items()):
        for (mode, to_port, from_port, sense), colour in zip(paths, ("tab:blue", "tab:red")):
            worst, _ = worst_corner(found, mode, to_port, from_port, sense)
            picked.add(worst)
            for corner, style in ((TYPICAL, "-"), (worst, "--")):
                if corner == TYPICAL and style == "--":
                    continue
                network = found[corner][mode]
                frequency, values = _band(network, _db(network, to_port, from_port))
                label = f"{mode.upper()} mode, {from_port} to {to_port}, {corner}"
                if corner == worst:
                    label += " (worst)"
                axis.plot(frequency / 1e9, values, style, color=colour, label=label)
        axis.set_title(title.capitalize())
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(f"{title} (dB)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="best")
    worst_text = ", ".join(sorted(picked - {TYPICAL})) or TYPICAL
    figure.suptitle(f"S-parameters over the band, {_netlist_text(sources)}, "
                    f"tt (solid) and worst corner (dashed: {worst_text})")
    return _save(figure, out / "sparams.png")


def draw_return_loss(run, corners, out):
    found = networks(run, corners)
    sources = [netlist_of(run_folder(run, "sparams", corner)) for corner in found]
    figure, axes = _figure(1, 2)
    for axis, mode in zip(axes[0], MODES):
        for port, colour in zip(PORTS, ("tab:blue", "tab:red", "tab:green")):
            curves = []
            for corner, modes in found.items():
                frequency, values = _band(modes[mode], _db(modes[mode], port, port))
                curves.append(values)
                if corner == TYPICAL:
                    axis.plot(frequency / 1e9, values, color=colour, label=f"{port}, tt")
            curves = np.array(curves)
            axis.fill_between(frequency / 1e9, curves.min(axis=0), curves.max(axis=0), color=colour, alpha=0.2,
                              label=f"{port}, all corners")
        axis.set_title(f"{mode.upper()} mode")
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel("return loss (dB)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="best", ncols=2)
    figure.suptitle(f"Return loss at each port, {_netlist_text(sources)}, tt (lines) and the range over "
                    f"{_corner_text(list(found), corners)} (bands)")
    return _save(figure, out / "return_loss.png")


def split_at(powers, gains, top):
    """The model curve up to `top` and beyond it, each as (powers, gains) or None, joined at `top`."""
    powers, gains = np.asarray(powers, float), np.asarray(gains, float)
    if top >= powers[-1]:
        return (powers, gains), None
    if top <= powers[0]:
        return None, (powers, gains)
    at_top = float(np.interp(top, powers, gains))
    below, above = powers < top, powers > top
    fitted = (np.append(powers[below], top), np.append(gains[below], at_top))
    extrapolated = (np.insert(powers[above], 0, top), np.insert(gains[above], 0, at_top))
    return fitted, extrapolated


def draw_gain(run, corners, out, model=None, fit_top_dbm=None):
    figure, axes = _figure()
    axis = axes[0][0]
    sources, read = [], []
    for corner in corners:
        folder = Path(run) / "spec" / "compression" / corner
        if not folder.is_dir():
            continue
        sources.append(netlist_of(folder))
        try:
            powers, gains = post.gain_sweep(folder)
        except MeasurementError as error:
            raise RunError(f"{folder}: {error}") from None
        printed = printed_figures(folder, ["gain_12dbm_db"])["gain_12dbm_db"]
        if abs(printed - gains[0]) > 1e-4:
            raise RunError(f"{folder}: gain at 12 dBm reads {gains[0]:.5f} dB, the post printed {printed:.5f} dB")
        axis.plot(powers, gains, "-o", markersize=3, color=_colour(corner), label=f"{corner}, transistors")
        read.append(corner)
    if not sources:
        raise RunError(f"{run}: no compression run folder")

    title = f"TX-mode gain against input power, {_netlist_text(sources)}, {', '.join(read)}"
    if model is not None:
        for corner, (powers, gains) in model.items():
            fitted, extrapolated = split_at(powers, gains, fit_top_dbm)
            if fitted is not None:
                axis.plot(*fitted, "--", color=_colour(corner), label=f"{corner}, model")
            if extrapolated is not None:
                axis.plot(*extrapolated, ":", color=_colour(corner), label=f"{corner}, model, extrapolated")
        axis.axvline(fit_top_dbm, color="gray", linewidth=0.8)
        title += (f",\nmodel checked against the core up to {fit_top_dbm:g} dBm (dashed), "
                  f"extrapolated beyond (dotted), "
                  f"{', '.join(model)}")
    axis.set_xlabel("available input power at TX (dBm)")
    axis.set_ylabel("gain, TX to ANT (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="best", ncols=2)
    axis.set_title(title)
    return _save(figure, out / "gain.png")


def settling_curves(folder):
    """{case: (ns after the edge, gain less its final value in dB)} from one settling run folder."""
    deck = read_deck(folder)
    edge = parameter(deck, "t_edge")
    curves = {}
    for case in post.SETTLE_CASES:
        vectors = load_vectors(folder, deck, f"settle_{case}.txt")
        (time, value), = vectors.values()
        centres, amplitudes = tone.envelope(time, value, post.CARRIER_HZ, time[0], time[-1])
        gain = 20 * np.log10(np.maximum(amplitudes, 1e-12))
        final = float(np.mean(gain[centres >= centres[-1] - post.FINAL_WINDOW_S]))
        curves[case] = ((centres - edge) * 1e9, gain - final)
    return curves


def draw_settling(run, corners, out):
    figure, axes = _figure(2, 2)
    read, sources = [], []
    for corner in corners:
        folder = Path(run) / "spec" / "settling" / corner
        if not folder.is_dir():
            continue
        sources.append(netlist_of(folder))
        try:
            curves = settling_curves(folder)
        except MeasurementError as error:
            raise RunError(f"{folder}: {error}") from None
        read.append(corner)
        for axis, (case, (time, gain)) in zip(axes.flat, curves.items()):
            axis.plot(time, gain, color=_colour(corner), linewidth=1, label=corner)
    if not read:
        raise RunError(f"{run}: no settling run folder")
    for axis, case in zip(axes.flat, post.SETTLE_CASES):
        axis.axhspan(-0.1, 0.1, color="tab:green", alpha=0.15)
        axis.set_ylim(-1.0, 0.3)
        axis.set_xlim(-20, None)
        axis.set_title(f"{SETTLE_NAMES[case]}")
        axis.set_xlabel("time after the pin edge (ns)")
        axis.set_ylabel("gain less final (dB)")
        axis.grid(True, alpha=0.3)
        axis.legend(loc="lower right")
    figure.suptitle(f"Through gain after each mode change, {_netlist_text(sources)}, {', '.join(read)} "
                    "(shaded: within 0.1 dB)")
    return _save(figure, out / "settling.png")


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet pictures and table from a sign-off run.")
    parser.add_argument("--run", type=Path, default=RUN, help=f"sign-off run folder (default {RUN})")
    parser.add_argument("--config", type=Path, default=CONFIG, help=f"configuration (default {CONFIG})")
    parser.add_argument("--pictures", type=Path, default=PICTURES, help=f"folder for the PNGs (default {PICTURES})")
    parser.add_argument("--table", type=Path, default=TABLE, help=f"Markdown table (default {TABLE})")
    parser.add_argument("--model-record", type=Path, help="CSV of corner,input_dbm,gain_db from the model")
    parser.add_argument("--model-fit-top-dbm", type=float,
                        help="highest input power at which the model was checked against the core")
    parser.add_argument("--run-name", help="words that name the run in the table (default: its folder)")
    parser.add_argument("--partial", action="store_true",
                        help="accept a run that lacks rows or corners, and list them in the table")
    arguments = parser.parse_args(argv)
    if (arguments.model_record is None) != (arguments.model_fit_top_dbm is None):
        parser.error("--model-record and --model-fit-top-dbm go together")

    try:
        tree = revision()
        corners, rows = read_config(arguments.config)
        report = read_report(arguments.run)
        values = read_values(arguments.run)
        changed = changed_inputs(report)
        model = read_model_record(arguments.model_record, corners) if arguments.model_record else None

        row_table, row_gaps = row_entries(arguments.run, corners, rows, values, report, arguments.partial)
        figure_table, figure_gaps = figure_entries(arguments.run, corners, arguments.partial)
        check_harmonics(arguments.run, corners)
        sparams_corners = [corner for corner in corners
                           if (Path(arguments.run) / "spec" / "sparams" / corner).is_dir()]
        if not arguments.partial and sparams_corners != corners:
            raise RunError("sparams lacks a corner")
        pictures = [draw_sparams(arguments.run, sparams_corners, arguments.pictures),
                    draw_return_loss(arguments.run, sparams_corners, arguments.pictures),
                    draw_gain(arguments.run, corners, arguments.pictures, model, arguments.model_fit_top_dbm),
                    draw_settling(arguments.run, corners, arguments.pictures)]
    except (RunError, MeasurementError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    named = arguments.run_name or f"the sign-off run in {arguments.run}"
    header = [f"<!-- Written by scripts/datasheet.py from {arguments.run}; do not edit. -->",
              "# steerswitch characteristics", "",
              f"The figures below come from {named} (verdict {report['verdict']}), "
              f"read by the script at revision {tree}. Min and max are taken over the corners or samples "
              "named under over, "
              "and typ is the value at tt. The source is the switch core that each run simulated, as its "
              "cell netlist gives it. H2 is read to about 0.3 dB and H3 to about 2 dB, because the third "
              "harmonic moves with the simulator's reltol (doc/notes/harmonic-reltol.rst)."]
    if changed:
        header += ["", f"The run's inputs differ from this revision in {', '.join(changed)}."]
    gaps = row_gaps + figure_gaps
    if gaps:
        header += ["", "The run is partial. It lacks the following.", ""] + [f"- {gap}" for gap in gaps]
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    arguments.table.write_text(markdown(row_table + figure_table, header))

    print(f"read run {arguments.run} (verdict {report['verdict']}) at revision {tree}")
    if changed:
        print(f"note: the run's inputs differ from the tree in {', '.join(changed)}")
    if gaps:
        print(f"note: partial run, {len(gaps)} rows or figures lack a corner or all of them (listed in the table)")
    for path in pictures + [arguments.table]:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
