# =============================================================================
# esd.py    figures of the HBM and CDM discharge benches
# =============================================================================
import numpy as np

from steerswitch import MeasurementError, tone
from steerswitch.deck import load_vectors, parameter, read_deck
from steerswitch.stress import DEVICES, LIMITS, stresses, trace_of

PORTS = ("ant", "tx", "rx")
LE_CURRENT = "i(l.xdut.xle.l1)"

# A run whose tightest margin is still falling in its last tenth is too short.
TAIL_SHARE = 0.1
TAIL_TOLERANCE_V = 1e-3

# Resting state before the discharge
GATE_REST_V = 0.1
GATE_ON_SHARE = 0.9

# -----------------------------------------------------------------------------
# Known answers of the networks into a short
# -----------------------------------------------------------------------------
HBM_CHECK_V = 2000.0
HBM_PEAK_A = (1.20, 1.48)
HBM_RISE_S = (2e-9, 10e-9)
HBM_DECAY_S = (130e-9, 170e-9)

CDM_CHECK_V = 250.0
CDM_TOLERANCE = 0.05


def _checked(time, values):
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 3:
        raise MeasurementError("time and values differ in length or are too short")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not rise")
    return time, values


def extreme(values):
    """The sample of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    return float(values[np.argmax(np.abs(values))])


def _crossing(time, values, level, start, stop, step):
    """First time from index `start` towards `stop` at which `values` passes `level`, interpolated."""
    indices = range(start, stop, step)
    for index in indices:
        before, after = values[index], values[index + step]
        if (before - level) * (after - level) <= 0 and before != after:
            return float(time[index] + (time[index + step] - time[index]) * (level - before) / (after - before))
    return None


def pulse_shape(time, current):
    """Peak (signed), 10 to 90 % rise and decay from the peak to 36.8 % of it."""
    time, current = _checked(time, current)
    peak = extreme(current)
    if peak == 0:
        raise MeasurementError("the pulse is zero throughout")
    magnitude = current * np.sign(peak)
    top = int(np.argmax(magnitude))
    low = _crossing(time, magnitude, 0.1 * abs(peak), top, 0, -1)
    high = _crossing(time, magnitude, 0.9 * abs(peak), top, 0, -1)
    decay = _crossing(time, magnitude, 0.368 * abs(peak), top, time.size - 1, 1)
    if low is None or high is None:
        raise MeasurementError("the pulse starts above 10 % of its peak")
    if decay is None:
        raise MeasurementError("the pulse does not decay to 36.8 % of its peak within the run")
    return peak, high - low, decay - time[top]


def leading_sign(time, values, share=0.5):
    """Sign of the first excursion past `share` of the largest magnitude."""
    time, values = _checked(time, values)
    peak = abs(extreme(values))
    if peak == 0:
        raise MeasurementError("the waveform is zero throughout")
    first = np.nonzero(np.abs(values) >= share * peak)[0][0]
    return float(np.sign(values[first]))


def hbm_check(time, current, volts=HBM_CHECK_V):
    """Peak, rise and decay of the network into a short; fails outside the JS-001 window."""
    peak, rise, decay = pulse_shape(time, current)
    if np.sign(peak) != np.sign(volts):
        raise MeasurementError(f"short-circuit current {peak:.4g} A has the wrong sign for {volts:g} V")
    scaled = abs(peak) * HBM_CHECK_V / abs(volts)
    figures = {"short_peak_a": peak, "short_rise_ns": rise * 1e9, "short_decay_ns": decay * 1e9}
    if not (HBM_PEAK_A[0] <= scaled <= HBM_PEAK_A[1] and HBM_RISE_S[0] <= rise <= HBM_RISE_S[1]
            and HBM_DECAY_S[0] <= decay <= HBM_DECAY_S[1]):
        raise MeasurementError(
            f"network into a short outside JS-001: peak {scaled:.4g} A at 2 kV, rise {rise * 1e9:.4g} ns, "
            f"decay {decay * 1e9:.4g} ns")
    return figures


def rlc_step_current(time, volts, ohm, henry, farad):
    """Current of a step of `volts` into series R, L and an uncharged C, from t = 0."""
    time = np.asarray(time, float)
    alpha = ohm / (2 * henry)
    root = np.sqrt(complex(alpha ** 2 - 1 / (henry * farad)))
    if abs(root) < 1e-9 * alpha:
        raise MeasurementError("critically damped network has no closed form here")
    first, second = -alpha + root, -alpha - root
    current = volts / (henry * (first - second)) * (np.exp(first * time) - np.exp(second * time))
    return np.where(time >= 0, current.real, 0.0)


def _first_peak_and_rise(time, current):
    """First peak (signed) and its 10 to 90 % rise, for a ringing discharge."""
    sign = leading_sign(time, current)
    magnitude = current * sign
    above = np.nonzero(magnitude >= 0.5 * np.max(magnitude))[0][0]
    falling = np.nonzero(np.diff(magnitude[above:]) < 0)[0]
    if falling.size == 0:
        raise MeasurementError("the discharge does not turn within the run")
    top = above + int(falling[0])
    peak = magnitude[top]
    low = _crossing(time, magnitude, 0.1 * peak, top, 0, -1)
    high = _crossing(time, magnitude, 0.9 * peak, top, 0, -1)
    if low is None or high is None:
        raise MeasurementError("the discharge starts above 10 % of its first peak")
    return float(sign * peak), high - low


def cdm_check(time, current, ohm, henry, farad, volts=CDM_CHECK_V, tolerance=CDM_TOLERANCE):
    """First peak and rise of the network into a short against its RLC solution; time runs from the step."""
    time, current = _checked(time, current)
    peak, rise = _first_peak_and_rise(time, current)
    dense = np.linspace(0, time[-1], 20001)
    closed_peak, closed_rise = _first_peak_and_rise(dense, rlc_step_current(dense, volts, ohm, henry, farad))
    peak_error = (peak - closed_peak) / closed_peak
    rise_error = (rise - closed_rise) / closed_rise
    figures = {"short_peak_a": peak, "short_rise_ps": rise * 1e12, "closed_peak_a": closed_peak,
               "closed_rise_ps": closed_rise * 1e12, "short_peak_error_pct": peak_error * 100,
               "short_rise_error_pct": rise_error * 100}
    if abs(peak_error) > tolerance or abs(rise_error) > tolerance:
        raise MeasurementError(
            f"network into a short departs from its RLC solution: peak {peak:.4g} A against "
            f"{closed_peak:.4g} A, rise {rise * 1e12:.4g} ps against {closed_rise * 1e12:.4g} ps")
    return figures


# -----------------------------------------------------------------------------
# Device stress
# -----------------------------------------------------------------------------
def resting_check(vectors, before, powered, supply):
    """The gates rest at 0 V unpowered, and at the TX-mode levels powered, before the discharge."""
    time = vectors["v(ant)"][0]
    if not np.any(time < before):
        raise MeasurementError("no sample before the discharge")
    rest = {device: float(np.interp(before, *vectors[gate])) for device, (gate, _, _) in DEVICES.items()}
    if powered:
        wrong = rest["m1"] < GATE_ON_SHARE * supply or abs(rest["m2"]) > GATE_REST_V
        state = "TX mode"
    else:
        wrong = any(abs(level) > GATE_REST_V for level in rest.values())
        state = "unpowered"
    if wrong:
        levels = ", ".join(f"{device} {level:.3g} V" for device, level in rest.items())
        raise MeasurementError(f"gates not at rest {state} before the discharge: {levels}")


def case_figures(vectors, before, powered=False, supply=0.0, sign=None):
    """Port peaks, Le's current and device stress of one discharge."""
    resting_check(vectors, before, powered, supply)
    time = vectors["v(ant)"][0]
    figures = {f"{port}_v": extreme(vectors[f"v({port})"][1]) for port in PORTS}
    if LE_CURRENT not in vectors:
        raise MeasurementError(f"{LE_CURRENT} is not saved")
    figures["le_a"] = extreme(vectors[LE_CURRENT][1])
    if sign is not None and leading_sign(time, vectors[LE_CURRENT][1]) != sign:
        raise MeasurementError(f"Le's current leads with the wrong sign for a discharge of sign {sign:+g}")
    figures.update(stresses(vectors))

    head = time <= time[-1] - TAIL_SHARE * (time[-1] - time[0])
    if figures["margin_v"] < stresses(vectors, head)["margin_v"] - TAIL_TOLERANCE_V:
        raise MeasurementError("the tightest stress still rises in the last tenth of the run")
    return figures


def worst_case(cases, name):
    """The case with the least margin and that margin."""
    worst = min(cases, key=lambda case: cases[case][name])
    return worst, cases[worst][name]


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------
# name: (file, volts, powered); the row judges the unpowered 2 kV cases
HBM_CASES = {
    "plus_2kv": ("hbm_off_2000.txt", 2000, False),
    "minus_2kv": ("hbm_off_-2000.txt", -2000, False),
    "plus_4kv": ("hbm_off_4000.txt", 4000, False),
    "minus_4kv": ("hbm_off_-4000.txt", -4000, False),
    "tx_plus_2kv": ("hbm_tx_2000.txt", 2000, True),
    "tx_minus_2kv": ("hbm_tx_-2000.txt", -2000, True),
}
HBM_ROW_CASES = ("plus_2kv", "minus_2kv")

# name: (file, volts); a die charged positive pulls ANT below VSS
CDM_CASES = {
    "plus_250v": ("cdm_250.txt", 250),
    "minus_250v": ("cdm_-250.txt", -250),
    "plus_500v": ("cdm_500.txt", 500),
    "minus_500v": ("cdm_-500.txt", -500),
}


def _prefixed(case, figures):
    return {f"{case}_{name}": value for name, value in figures.items()}


def hbm_figures(folder):
    deck = read_deck(folder)
    start = parameter(deck, "t_zap")
    supply = parameter(deck, "vdd")
    short = load_vectors(folder, deck, "hbm_short.txt")
    figures = hbm_check(*short["i(vshort)"])

    cases = {}
    for case, (file_name, volts, powered) in HBM_CASES.items():
        vectors = load_vectors(folder, deck, file_name)
        try:
            cases[case] = case_figures(vectors, start, powered, supply, np.sign(volts))
        except MeasurementError as error:
            raise MeasurementError(f"{file_name}: {error}") from None
        cases[case]["zap_a"] = extreme(vectors["i(lhbm)"][1])
        figures.update(_prefixed(case, cases[case]))

    row = {case: cases[case] for case in HBM_ROW_CASES}
    for part in LIMITS:
        figures[f"{part}_stress_v"] = max(figures[f"{part}_v"] for figures in row.values())
    _, figures["stress_margin_v"] = worst_case(row, "margin_v")
    return figures


def cdm_figures(folder):
    deck = read_deck(folder)
    start = parameter(deck, "t_zap")
    short = load_vectors(folder, deck, "cdm_short.txt")
    time, current = short["i(vshort)"]
    network = [parameter(deck, name) for name in ("cdm_ohm", "cdm_henry", "die_f")]
    figures = cdm_check(time - start, current, *network)

    cases = {}
    for case, (file_name, volts) in CDM_CASES.items():
        vectors = load_vectors(folder, deck, file_name)
        try:
            cases[case] = case_figures(vectors, start)
            if leading_sign(*vectors["i(lcdm)"]) != np.sign(volts):
                raise MeasurementError("the discharge current leads with the wrong sign")
        except MeasurementError as error:
            raise MeasurementError(f"{file_name}: {error}") from None
        cases[case]["discharge_a"] = extreme(vectors["i(lcdm)"][1])
        figures.update(_prefixed(case, cases[case]))
    for level in ("250v", "500v"):
        pair = {case: cases[case] for case in (f"plus_{level}", f"minus_{level}")}
        _, figures[f"margin_{level}_v"] = worst_case(pair, "margin_v")
    return figures


# -----------------------------------------------------------------------------
# Secondary clamp at 21 dBm, a study outside CI
# -----------------------------------------------------------------------------
# The negative string runs from VSS to ANT through the p-wells pn1, pn2 ...,
# the positive string from ANT to VSS through the n-wells pp1, pp2 ...
CARRIER_HZ = 2.44e9
WINDOW_CYCLES = 20


def string_diodes(prefix, count, forward_from_ant):
    """(anode, cathode) vector names of each diode of a string of `count`."""
    nodes = ["v(ant)"] + [f"v(xclamp.{prefix}{index})" for index in range(1, count)] + [None]
    pairs = list(zip(nodes[:-1], nodes[1:]))
    return [pair if forward_from_ant else pair[::-1] for pair in pairs]


def forward_peaks(vectors, diodes, start, stop):
    """Largest forward voltage of each (anode, cathode) in [start, stop]; None stands for VSS."""
    time = vectors["v(ant)"][0]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise MeasurementError("window holds too few points")
    return [float(np.max(trace_of(vectors, anode, time.size)[inside] - trace_of(vectors, cathode, time.size)[inside]))
            for anode, cathode in diodes]


def clamp_rf_figures(folder):
    deck = read_deck(folder)
    vectors = load_vectors(folder, deck, "clamp_rf.txt")
    time = vectors["v(ant)"][0]
    window = WINDOW_CYCLES / CARRIER_HZ
    stop = time[-1]
    start = stop - window
    figures = {"ant_peak_v": float(np.max(np.abs(vectors["v(ant)"][1][time >= start])))}
    drifts = []
    for name, prefix, from_ant in (("neg", "pn", False), ("pos", "pp", True)):
        count = int(parameter(deck, f"n_{name}"))
        diodes = string_diodes(prefix, count, from_ant)
        peaks = forward_peaks(vectors, diodes, start, stop)
        earlier = forward_peaks(vectors, diodes, start - window, start)
        drifts += [abs(late - early) for late, early in zip(peaks, earlier)]
        for index, peak in enumerate(peaks, start=1):
            figures[f"{name}_d{index}_forward_v"] = peak
        figures[f"{name}_forward_v"] = max(peaks)
    figures["forward_drift_v"] = max(drifts)
    if "i(vclamp)" not in vectors:
        raise MeasurementError("i(vclamp) is not saved")
    current = vectors["i(vclamp)"][1][time >= start]
    figures["clamp_peak_ua"] = float(np.max(np.abs(current))) * 1e6
    figures["clamp_mean_ua"] = tone.window_mean(*vectors["i(vclamp)"], start, stop) * 1e6
    return figures


BENCHES = {"hbm": hbm_figures, "cdm": cdm_figures, "clamp_rf": clamp_rf_figures}
