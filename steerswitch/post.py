# =============================================================================
# post.py    figures of the benches from their run folders
# =============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from steerswitch import MeasurementError, compression, esd, overlap, settling, sparams, stress, tone, touchstone
from steerswitch.deck import load_vectors, parameter, port_names, read_deck

CARRIER_HZ = 2.44e9


# -----------------------------------------------------------------------------
# S-parameters
# -----------------------------------------------------------------------------
def sparams_figures(folder):
    deck = read_deck(folder)
    names = port_names(deck)
    networks = {}
    for mode in ("tx", "rx"):
        network = touchstone.from_wrdata(Path(folder) / f"sp_{mode}.txt", names)
        written = touchstone.write(network, Path(folder) / f"{mode}_mode.s3p")
        networks[mode] = touchstone.read(written)
    return sparams.figures(networks["tx"], networks["rx"])


# -----------------------------------------------------------------------------
# Compression and device stress
# -----------------------------------------------------------------------------
SWEEP_DBM = (12, 14, 16, 18, 20, 22, 24)
STRESS_DBM = (18, 21)
SUPPLY_DBM = (12, 18)
HARMONIC_DBM = 18
HARMONIC_ORDERS = (2, 3)
WINDOW_CYCLES = 20

DEVICES = stress.DEVICES
ABSMAX_DBM = 21


def _window(time, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise MeasurementError("stress window holds too few points")
    return inside


def _supply_and_wells(vectors, power, start, stop):
    supply = tone.window_mean(*vectors["i(vdd33)"], start, stop)
    # The row takes the magnitude, because a DC in either direction is a fault.
    return {f"idd33_{power}dbm_ua": -supply * 1e6,
            f"idd33_{power}dbm_magnitude_ua": abs(supply) * 1e6,
            f"pw1_{power}dbm_v": tone.window_mean(*vectors["v(xdut.pw1)"], start, stop),
            f"pw2_{power}dbm_v": tone.window_mean(*vectors["v(xdut.pw2)"], start, stop)}


# The floor is the larger of the source's own harmonics through the same
# resampling and the largest bin between the harmonics at ANT. A Newton residue
# that repeats every cycle lands on the harmonics and is not in it: at tt, H3
# read -72.3, -70.4 and -71.6 dBc at reltol 1e-4, 1e-5 and 1e-6, and H2 stayed
# within 0.2 dB (doc/notes/harmonic-reltol.rst).
def _harmonics(vectors, power, start):
    levels = tone.harmonics_dbc(*vectors["v(ant)"], CARRIER_HZ, start, WINDOW_CYCLES, HARMONIC_ORDERS)
    source = tone.harmonics_dbc(*vectors["v(pa)"], CARRIER_HZ, start, WINDOW_CYCLES, HARMONIC_ORDERS)
    between = tone.between_harmonics_dbc(*vectors["v(ant)"], CARRIER_HZ, start, WINDOW_CYCLES,
                                         max(HARMONIC_ORDERS) + 1)
    figures = {f"h{order}_{power}dbm_dbc": level for order, level in levels.items()}
    figures[f"harmonic_worst_{power}dbm_dbc"] = max(levels.values())
    figures[f"harmonic_floor_{power}dbm_dbc"] = max(max(source.values()), between)
    return figures


def _port_dc(vectors, power, start, stop):
    """Mean voltage at ANT and TX over the window, in mV: the DC that the swing itself makes."""
    return {f"{port}_dc_{power}dbm_mv": tone.window_mean(*vectors[f"v({port})"], start, stop) * 1e3
            for port in ("ant", "tx")}


def _windows(vectors):
    """Start of the last window and of the one before it."""
    stop = vectors["v(pa)"][0][-1]
    start = stop - WINDOW_CYCLES / CARRIER_HZ
    return start, start - WINDOW_CYCLES / CARRIER_HZ


# Source and load are read the same way, so the gain is kept and the nominal
# input power replaces the resampled one.
def through_gain_db(vectors, start):
    source = tone.amplitude(*vectors["v(pa)"], CARRIER_HZ, start, WINDOW_CYCLES)
    load = tone.amplitude(*vectors["v(ant)"], CARRIER_HZ, start, WINDOW_CYCLES)
    return float(tone.load_dbm(load) - tone.available_dbm(source))


def gain_sweep(folder):
    """Nominal input powers of the sweep and the TX-to-ANT gain at each, in dB."""
    deck = read_deck(folder)
    gains = []
    for power in SWEEP_DBM:
        vectors = load_vectors(folder, deck, f"comp_{power}.txt")
        gains.append(through_gain_db(vectors, _windows(vectors)[0]))
    return [float(power) for power in SWEEP_DBM], gains


def compression_figures(folder):
    deck = read_deck(folder)
    figures = {}
    input_dbm, output_dbm, drifts = [], [], []
    for power in sorted(set(SWEEP_DBM) | set(STRESS_DBM)):
        vectors = load_vectors(folder, deck, f"comp_{power}.txt")
        stop = vectors["v(pa)"][0][-1]
        start, earlier = _windows(vectors)
        load = tone.amplitude(*vectors["v(ant)"], CARRIER_HZ, start, WINDOW_CYCLES)
        load_earlier = tone.amplitude(*vectors["v(ant)"], CARRIER_HZ, earlier, WINDOW_CYCLES)
        if power in SWEEP_DBM:
            gain = through_gain_db(vectors, start)
            input_dbm.append(float(power))
            output_dbm.append(power + gain)
            drifts.append(abs(20 * np.log10(load / load_earlier)))
        if power in STRESS_DBM:
            peaks = stress.stresses(vectors, _window(vectors["v(ant)"][0], start, stop))
            for device in DEVICES:
                for part in ("vgs", "vgd", "vds"):
                    figures[f"{device}_{part}_{power}dbm_v"] = peaks[f"{device}_{part}_v"]
            figures[f"gate_stress_{power}dbm_v"] = peaks["gate_v"]
            figures[f"vds_stress_{power}dbm_v"] = peaks["vds_v"]
            if power == ABSMAX_DBM:
                figures.update({f"absmax_{name}": value for name, value in peaks.items()})
        if power in SUPPLY_DBM:
            figures.update(_supply_and_wells(vectors, power, start, stop))
        if power == HARMONIC_DBM:
            figures.update(_harmonics(vectors, power, start))
            figures.update(_port_dc(vectors, power, start, stop))

    point, is_bound, drop = compression.p1db(input_dbm, output_dbm)
    figures["p1db_dbm"] = point
    figures["p1db_is_lower_bound"] = 1.0 if is_bound else 0.0
    figures["gain_drop_24dbm_db"] = drop
    figures["gain_12dbm_db"] = output_dbm[0] - input_dbm[0]
    figures["window_drift_db"] = float(max(drifts))
    return figures


# Core alone to 30 dBm, a record outside CI
CORE_SWEEP_DBM = (12, 14, 16, 18, 20, 22, 24, 26, 28, 30)


def core_compression_figures(folder):
    deck = read_deck(folder)
    gains, drifts = [], []
    for power in CORE_SWEEP_DBM:
        vectors = load_vectors(folder, deck, f"core_{power}.txt")
        start, earlier = _windows(vectors)
        gains.append(through_gain_db(vectors, start))
        drifts.append(abs(gains[-1] - through_gain_db(vectors, earlier)))
    figures = {f"gain_drop_{power}dbm_db": gains[0] - gain for power, gain in zip(CORE_SWEEP_DBM, gains)}
    point, is_bound, _ = compression.p1db(CORE_SWEEP_DBM, [p + g for p, g in zip(CORE_SWEEP_DBM, gains)])
    figures["p1db_dbm"] = point
    figures["p1db_is_lower_bound"] = 1.0 if is_bound else 0.0
    figures["gain_12dbm_db"] = gains[0]
    figures["window_drift_db"] = float(max(drifts))
    return figures


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
SETTLE_CASES = ("pd_tx", "pd_rx", "tx_rx", "rx_tx")
FINAL_WINDOW_S = 50e-9

# Each case ends once its tail has flattened, and the last two windows must
# agree within SETTLED_CHANGE_DB. On a tail of 100 to 200 ns that leaves the
# final value within about 0.004 dB of where it heads, which moves a settle
# time by a few ns.
SETTLED_CHANGE_DB = 0.001


def _gain_envelope(folder, deck, file_name):
    vectors = load_vectors(folder, deck, file_name)
    (time, value), = vectors.values()
    return tone.envelope(time, value, CARRIER_HZ, time[0], time[-1])


def settling_figures(folder):
    deck = read_deck(folder)
    edge = parameter(deck, "t_edge")
    figures, settles = {}, {}
    for case in SETTLE_CASES:
        centres, amplitudes = _gain_envelope(folder, deck, f"settle_{case}.txt")
        gain = 20 * np.log10(np.maximum(amplitudes, 1e-12))
        stop = centres[-1]
        settle, final, drift = settling.settle_time(
            centres, gain, edge, stop - FINAL_WINDOW_S, stop)
        try:
            change = settling.final_change(centres, gain, stop - FINAL_WINDOW_S, stop, SETTLED_CHANGE_DB)
        except MeasurementError as error:
            raise MeasurementError(f"settle_{case}: {error}") from None
        settles[case] = settle * 1e6
        figures[f"{case}_settle_us"] = settle * 1e6
        figures[f"{case}_final_drift_db"] = drift
        figures[f"{case}_final_change_db"] = change
    _, figures["settle_us"] = settling.worst(settles, "max")
    figures["final_drift_db"] = max(abs(figures[f"{case}_final_drift_db"]) for case in SETTLE_CASES)
    figures["final_change_db"] = max(abs(figures[f"{case}_final_change_db"]) for case in SETTLE_CASES)

    return figures


def turnaround_figures(folder):
    deck = read_deck(folder)
    centres, amplitudes = _gain_envelope(folder, deck, "turnaround_rx.txt")
    power = tone.load_dbm(amplitudes)
    peak = float(np.max(power))
    final = float(np.mean(power[centres > centres[-1] - FINAL_WINDOW_S]))
    figures = {"pa_rx_peak_dbm": peak, "pa_rx_final_dbm": final, "pa_rx_overshoot_db": peak - final}
    figures.update(pulse_figures(folder, deck))
    return figures


# -----------------------------------------------------------------------------
# Both series switches conducting after short mode pulses
# -----------------------------------------------------------------------------
# TXEN pulses from RX and RXEN pulses from TX, widths in ns
PULSE_WIDTHS_NS = {"tx": (60, 80, 95, 105, 120, 150), "rx": (110, 125, 140, 160, 200)}
SERIES = (DEVICES["m1"], DEVICES["m2"])


def pulse_figures(folder, deck):
    expected = {f"pulse_{mode}_{width}.txt" for mode, widths in PULSE_WIDTHS_NS.items() for width in widths}
    found = {path.name for path in Path(folder).glob("pulse_*.txt")}
    if found != expected:
        missing, extra = sorted(expected - found), sorted(found - expected)
        raise MeasurementError(f"pulse runs differ from the expected set: missing {missing}, extra {extra}")

    figures, gaps = {}, []
    for mode, widths in PULSE_WIDTHS_NS.items():
        for width in widths:
            vectors = load_vectors(folder, deck, f"pulse_{mode}_{width}.txt")
            time, values = overlap.on_common_axis(vectors, [name for triple in SERIES for name in triple])
            figures[f"{mode}_pulse_{width}_both_on_ns"] = overlap.both_conduct_s(
                time, values[:3], values[3:]) * 1e9
            gap = overlap.closest_gap_s(time, values[:3], values[3:])
            if gap is not None:
                gaps.append(gap * 1e9)
    figures["both_on_ns"] = max(figures.values())
    if not gaps:
        raise MeasurementError("no pulse run turned the second switch on")
    figures["closest_gap_ns"] = min(gaps)
    return figures


# -----------------------------------------------------------------------------
# Interlock waits on whole edges
# -----------------------------------------------------------------------------
def _leaves_and_enters(folder, deck, file_name, leaving, entering):
    """Times after the edge at which `leaving` stops conducting and the gate of `entering` rises
    past the same threshold, the point that its replica sets."""
    edge = parameter(deck, "t_edge")
    vectors = load_vectors(folder, deck, file_name)
    names = [name for triple in SERIES for name in triple]
    time, values = overlap.on_common_axis(vectors, names)
    margins = {device: overlap.conduction_margin(time, *values[3 * index:3 * index + 3])
               for index, device in enumerate(("m1", "m2"))}
    after = time > edge
    off = overlap.first_crossing(time[after], -margins[leaving][after])
    gate = values[0 if entering == "m1" else 3]
    on = overlap.first_crossing(time[after], gate[after] - overlap.CONDUCTS_V)
    return off - edge, on - edge


def interlock_wait_figures(folder):
    deck = read_deck(folder)
    figures = {}
    for case, leaving, entering in (("tx_rx", "m1", "m2"), ("rx_tx", "m2", "m1")):
        off, on = _leaves_and_enters(folder, deck, f"wait_{case}.txt", leaving, entering)
        figures[f"{case}_{leaving}_off_ns"] = off * 1e9
        figures[f"{case}_{entering}_gate_on_ns"] = on * 1e9
        figures[f"{case}_gap_ns"] = (on - off) * 1e9
        figures[f"{case}_wait_ratio"] = on / off
    return figures


# -----------------------------------------------------------------------------
# Function over the pin sequence
# -----------------------------------------------------------------------------
TX_TONE_HZ = 2.44e9
ANT_TONE_HZ = 2.40e9
FUNCTION_WINDOW_S = 25e-9
SELECTED_MIN_DB = -3.0
BLOCKED_MAX_DB = -15.0


def _mode(txen, rxen, threshold):
    if txen > threshold:
        return "TX"
    return "RX" if rxen > threshold else "PD"


def function_figures(folder):
    deck = read_deck(folder)
    segment = parameter(deck, "segment")
    tone_peak = parameter(deck, "tone_peak")
    vectors = load_vectors(folder, deck, "function.txt")
    high = float(np.max(vectors["v(txen)"][1]))
    margins, figures = [], {}
    for index in range(5):
        stop = (index + 1) * segment - 1e-9
        start = stop - FUNCTION_WINDOW_S
        mode = _mode(np.interp(start, *vectors["v(txen)"]), np.interp(start, *vectors["v(rxen)"]), high / 2)

        def gain(node, frequency):
            peak = tone.amplitude(*vectors[node], frequency, start, round(FUNCTION_WINDOW_S * frequency))
            return float(20 * np.log10(max(2 * peak / tone_peak, 1e-12)))

        paths = {"tx_ant": gain("v(ant)", TX_TONE_HZ), "ant_rx": gain("v(rx)", ANT_TONE_HZ),
                 "tx_rx": gain("v(rx)", TX_TONE_HZ)}
        selected = {"TX": ["tx_ant"], "RX": ["ant_rx"], "PD": []}[mode]
        for path, value in paths.items():
            figures[f"step{index}_{path}_db"] = value
            if path in selected:
                margins.append(value - SELECTED_MIN_DB)
            else:
                margins.append(BLOCKED_MAX_DB - value)
    figures["mode_margin_db"] = float(min(margins))
    return figures


# -----------------------------------------------------------------------------
# Power-up, levels and static current
# -----------------------------------------------------------------------------
LEVEL_SHARE = 0.1
SETTLE_BEFORE_CHECK_S = 50e-9
CURRENT_WINDOW_S = 1e-6
RF_PORTS = ("ant", "tx", "rx")

# Static current is also given for each state alone, the largest of its checkpoints
STATIC_STATES = ("pd", "rx", "tx", "vdd18_absent")


def _expected(vgtx_high, vgrx_high, vbrx_high, supply):
    return np.array([vgtx_high, vgrx_high, vbrx_high], float) * supply


def port_dc(vectors, start, stop):
    """Largest settled DC over the RF ports in [start, stop], as (port, volts)."""
    levels = {}
    for port in RF_PORTS:
        name = f"v({port})"
        if name not in vectors:
            raise MeasurementError(f"{name} is not saved")
        level = tone.window_mean(*vectors[name], start, stop)
        if not np.isfinite(level):
            raise MeasurementError(f"{name} is not a number in {start:.4e} to {stop:.4e} s")
        levels[port] = level
    port = max(levels, key=lambda name: abs(levels[name]))
    return port, levels[port]


def _state_name(mode, order_33_first, vdd18_absent, check):
    order = "VDD33 first" if order_33_first else "VDD18 first"
    state = "VDD18 absent" if vdd18_absent else mode
    return f"{state}, {order}, checkpoint {check * 1e6:.1f} us"


def powerup_figures(folder):
    deck = read_deck(folder)
    checks = [parameter(deck, name) for name in ("t_b", "t_c", "t_d", "t_a2", "t_drop", "t_end")]
    second_supply = parameter(deck, "t_second")
    margins, absent_margins = [], []
    currents = {state: [] for state in STATIC_STATES}
    worst_dc = (0.0, None)
    files = sorted(Path(folder).glob("powerup_*_*.txt"))
    if len(files) != 8:
        raise MeasurementError(f"expected 8 power-up runs, found {len(files)}")
    for path in files:
        vectors = load_vectors(folder, deck, path.name)
        order_33_first = path.name.split("_")[1] == "1"
        times = ([second_supply] if order_33_first else []) + checks
        for check in times:
            at = check - SETTLE_BEFORE_CHECK_S
            supply = np.interp(at, *vectors["v(vdd33)"])
            vdd18 = np.interp(at, *vectors["v(vdd18)"])
            vdd18_absent = vdd18 < np.max(vectors["v(vdd18)"][1]) / 2
            if vdd18_absent:
                mode = "PD"
            else:
                mode = _mode(np.interp(at, *vectors["v(txen)"]), np.interp(at, *vectors["v(rxen)"]), vdd18 / 2)
            expected = {"TX": _expected(1, 0, 1, supply), "RX": _expected(0, 1, 0, supply),
                        "PD": _expected(0, 0, 1, supply)}[mode]
            levels = np.array([np.interp(at, *vectors[name])
                               for name in ("v(xdut.vgtx)", "v(xdut.vgrx)", "v(xdut.vbrx)")])
            margins.append(LEVEL_SHARE * supply - float(np.max(np.abs(levels - expected))))
            if vdd18_absent:
                absent_margins.append(margins[-1])

            supplied = sum(tone.window_mean(*vectors[name], at - CURRENT_WINDOW_S, at)
                           for name in ("i(vdd33)", "i(vdd18)"))
            currents["vdd18_absent" if vdd18_absent else mode.lower()].append(-supplied * 1e6)

            port, level = port_dc(vectors, at - CURRENT_WINDOW_S, at)
            if worst_dc[1] is None or abs(level) > abs(worst_dc[0]):
                worst_dc = (level, f"{port.upper()}, {_state_name(mode, order_33_first, vdd18_absent, check)}"
                                   f", {path.name}")
    if not absent_margins:
        raise MeasurementError("no checkpoint with VDD18 absent")
    empty = [state for state, values in currents.items() if not values]
    if empty:
        raise MeasurementError(f"no current checkpoint in state {', '.join(empty)}")
    every = [value for values in currents.values() for value in values]
    print(f"largest RF-port DC {worst_dc[0] * 1e3:.4g} mV on {worst_dc[1]}", file=sys.stderr)
    figures = {"level_margin_v": float(min(margins)), "vdd18_absent_margin_v": float(min(absent_margins)),
               "idd_ua": float(max(every)),
               "idd_least_ua": float(min(every)),
               "rf_port_dc_mv": abs(worst_dc[0]) * 1e3}
    for state, values in currents.items():
        figures[f"idd_{state}_ua"] = float(max(values))
    return figures


# -----------------------------------------------------------------------------
# Entry point
# -----------------------------------------------------------------------------
BENCHES = {"sparams": sparams_figures, "compression": compression_figures,
           "core_compression": core_compression_figures,
           "settling": settling_figures, "turnaround": turnaround_figures,
           "interlock_wait": interlock_wait_figures,
           "function": function_figures,
           "powerup": powerup_figures, **esd.BENCHES}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python -m steerswitch.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print(f"error: no run folder {folder!r} (give one or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
