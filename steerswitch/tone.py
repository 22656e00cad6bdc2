# =============================================================================
# tone.py    tone amplitude and envelope from transient data
# =============================================================================
import numpy as np
from scipy.interpolate import CubicSpline

from steerswitch import MeasurementError

POINTS_PER_CYCLE = 64

# The benches step at most 50 ps, eight points a 2.44 GHz cycle. The cubic
# spline then reads the fundamental low by about 0.005 dB, and coarser data
# is refused rather than read.
MIN_SIMULATED_POINTS_PER_CYCLE = 8


def _uniform(time, value, start, cycles, frequency):
    if cycles < 1:
        raise MeasurementError("window holds no whole cycle")
    stop = start + cycles / frequency
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasurementError(
            f"window {start:.4e} to {stop:.4e} s is outside the data ({time[0]:.4e} to {time[-1]:.4e} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() > 1 and np.max(np.diff(time[inside])) > 1 / (MIN_SIMULATED_POINTS_PER_CYCLE * frequency):
        raise MeasurementError(
            f"time step is too coarse for the tone (fewer than {MIN_SIMULATED_POINTS_PER_CYCLE} points a period)")
    grid = start + np.arange(cycles * POINTS_PER_CYCLE) / (POINTS_PER_CYCLE * frequency)
    near = np.nonzero((time >= start - 4 / frequency) & (time <= stop + 4 / frequency))[0]
    if near.size < 4:
        return np.interp(grid, time, value)
    return CubicSpline(time[near], value[near])(grid)


def bins(time, value, frequency, start, cycles):
    """Peak amplitude of every FFT bin over `cycles` whole cycles from `start`; bin k is k / cycles harmonics."""
    samples = _uniform(time, value, start, cycles, frequency)
    return np.abs(np.fft.rfft(samples) * 2 / len(samples))


def spectrum(time, value, frequency, start, cycles):
    """Peak amplitudes of the harmonics of `frequency` over `cycles` whole cycles from `start`."""
    return bins(time, value, frequency, start, cycles)[cycles::cycles]


def _fundamental(amplitudes, cycles):
    fundamental = amplitudes[cycles]
    if not np.isfinite(fundamental) or fundamental <= 0:
        raise MeasurementError("no fundamental to refer the harmonics to")
    return fundamental


def harmonics_dbc(time, value, frequency, start, cycles, orders):
    """{order: level in dBc} of the harmonics of `frequency` named in `orders`."""
    amplitudes = bins(time, value, frequency, start, cycles)
    fundamental = _fundamental(amplitudes, cycles)
    if min(orders) < 2 or max(orders) * cycles >= len(amplitudes):
        raise MeasurementError(f"harmonic orders {orders} are outside 2 to {(len(amplitudes) - 1) // cycles}")
    return {order: float(20 * np.log10(max(amplitudes[order * cycles], 1e-300) / fundamental))
            for order in orders}


def between_harmonics_dbc(time, value, frequency, start, cycles, highest):
    """Largest bin that is not a harmonic, DC to harmonic `highest`, in dBc.

    Integration noise and leakage of a drifting envelope land in these bins, so
    they give the level below which a harmonic cannot be told from the data.
    """
    amplitudes = bins(time, value, frequency, start, cycles)
    fundamental = _fundamental(amplitudes, cycles)
    index = np.arange(1, highest * cycles)
    index = index[index % cycles != 0]
    if index.size == 0 or index[-1] >= len(amplitudes):
        raise MeasurementError(f"no bins between the harmonics up to {highest}")
    return float(20 * np.log10(max(np.max(amplitudes[index]), 1e-300) / fundamental))


def amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the fundamental."""
    return float(spectrum(time, value, frequency, start, cycles)[0])


def envelope(time, value, frequency, start, stop, cycles=1):
    """Fundamental amplitude in consecutive windows of `cycles` cycles; returns window centres and amplitudes."""
    windows = int(np.floor((stop - start) * frequency / cycles + 1e-9))
    if windows < 1:
        raise MeasurementError("envelope span holds no window")
    samples = _uniform(time, value, start, windows * cycles, frequency)
    rows = samples.reshape(windows, cycles * POINTS_PER_CYCLE)
    phase = np.exp(-2j * np.pi * np.arange(cycles * POINTS_PER_CYCLE) * cycles / (cycles * POINTS_PER_CYCLE))
    amplitudes = np.abs(rows @ phase) * 2 / (cycles * POINTS_PER_CYCLE)
    centres = start + (np.arange(windows) + 0.5) * cycles / frequency
    return centres, amplitudes


def window_mean(time, value, start, stop):
    """Mean over [start, stop] by the trapezoid rule on the simulator's own points.

    Charge is conserved step by step, so integration ringing of a supply current
    cancels here, where resampling it would alias.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("averaging window lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points) / (stop - start))


def available_dbm(source_peak_v, impedance=50.0):
    """Available power of a source with open-circuit peak `source_peak_v` behind `impedance`."""
    return 10 * np.log10(source_peak_v**2 / (8 * impedance) / 1e-3)


def load_dbm(peak_v, impedance=50.0):
    """Power delivered to a resistive load from its peak voltage."""
    return 10 * np.log10(np.maximum(peak_v, 1e-30) ** 2 / (2 * impedance) / 1e-3)


def source_peak_v(power_dbm, impedance=50.0):
    """Open-circuit peak voltage of a source with available power `power_dbm`."""
    return float(np.sqrt(8 * impedance * 1e-3 * 10 ** (power_dbm / 10)))
