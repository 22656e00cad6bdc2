# =============================================================================
# overlap.py    time both series switches conduct
# =============================================================================
import numpy as np

from steerswitch import MeasurementError

# A device conducts while its gate stands more than this above the lower of its
# drain and source. It sits at the low end of the nfet_g5v0d10v5 threshold over
# the corners, so a device in weak inversion already counts.
CONDUCTS_V = 0.5


def conduction_margin(time, gate, drain, source, threshold=CONDUCTS_V):
    """Gate above the lower of drain and source, less `threshold`: positive while conducting."""
    arrays = [np.asarray(values, float) for values in (time, gate, drain, source)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size < 2:
        raise MeasurementError("gate, drain and source must share one time axis of two or more points")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasurementError("a waveform holds a value that is not finite")
    if np.any(np.diff(arrays[0]) <= 0):
        raise MeasurementError("time does not rise")
    time, gate, drain, source = arrays
    return gate - np.minimum(drain, source) - threshold


def both_conduct_s(time, first, second, threshold=CONDUCTS_V):
    """Total time during which both (gate, drain, source) triples conduct.

    The lesser of the two margins is taken as linear between samples, so a
    crossing inside an interval counts from the point where it passes zero.
    """
    time = np.asarray(time, float)
    margin = np.minimum(conduction_margin(time, *first, threshold),
                        conduction_margin(time, *second, threshold))
    start, stop = margin[:-1], margin[1:]
    step = np.diff(time)
    inside = np.where((start > 0) & (stop > 0), step, 0.0)
    crossing = (start > 0) != (stop > 0)
    positive = np.maximum(start, 0) + np.maximum(stop, 0)
    span = np.abs(start) + np.abs(stop)
    share = np.divide(positive, span, out=np.zeros_like(span), where=span > 0)
    return float(np.sum(inside) + np.sum(np.where(crossing, share * step, 0.0)))


def closest_gap_s(time, first, second, threshold=CONDUCTS_V):
    """Shortest time between a sample where one device conducts and one where the other does.

    Zero when they conduct together, None when either never conducts.
    """
    time = np.asarray(time, float)
    one = time[conduction_margin(time, *first, threshold) > 0]
    other = time[conduction_margin(time, *second, threshold) > 0]
    if one.size == 0 or other.size == 0:
        return None
    index = np.clip(np.searchsorted(other, one), 1, other.size - 1) if other.size > 1 else np.zeros(one.size, int)
    nearest = np.minimum(np.abs(one - other[index]), np.abs(one - other[np.maximum(index - 1, 0)]))
    return float(np.min(nearest))


def first_crossing(time, values):
    """First time at which `values` rises through zero, interpolated; it must start below."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values differ in length or are too short")
    if values[0] > 0:
        raise MeasurementError("the waveform starts above its threshold")
    above = np.nonzero(values > 0)[0]
    if above.size == 0:
        raise MeasurementError("the waveform never crosses its threshold")
    index = above[0]
    low, high = values[index - 1], values[index]
    return float(time[index - 1] + (time[index] - time[index - 1]) * (-low) / (high - low))


def on_common_axis(vectors, names):
    """Resample the named (time, value) vectors onto the union of their time points."""
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasurementError(f"vectors missing: {', '.join(missing)}")
    time = np.unique(np.concatenate([vectors[name][0] for name in names]))
    return time, [np.interp(time, *vectors[name]) for name in names]
