# =============================================================================
# settling.py    settle time of a gain envelope
# =============================================================================
import numpy as np

from steerswitch import MeasurementError


def settle_time(time, gain_db, edge, final_start, final_stop, tolerance_db=0.1):
    """Time from `edge` until the gain stays within `tolerance_db` of its final value.

    The final value is the mean over [final_start, final_stop]. Returns (settle_s, final_db,
    drift_db), where drift_db is the change between the two halves of the final window.
    """
    time = np.asarray(time, float)
    gain_db = np.asarray(gain_db, float)
    if time.shape != gain_db.shape or time.size < 4:
        raise MeasurementError("envelope time and gain differ in length or are too short")
    if not np.all(np.isfinite(gain_db)):
        raise MeasurementError("envelope holds a value that is not finite")
    if not edge < final_start < final_stop <= time[-1] + 1e-15:
        raise MeasurementError("final window must follow the edge and lie within the data")

    window = (time >= final_start) & (time <= final_stop)
    if window.sum() < 4:
        raise MeasurementError("final window holds fewer than four envelope points")
    final = float(np.mean(gain_db[window]))
    halves = np.array_split(gain_db[window], 2)
    drift = float(np.mean(halves[1]) - np.mean(halves[0]))

    after = time >= edge
    outside = after & (np.abs(gain_db - final) > tolerance_db)
    if not outside.any():
        return 0.0, final, drift
    last = time[np.nonzero(outside)[0][-1]]
    step = float(np.median(np.diff(time)))
    return float(last + step / 2 - edge), final, drift


def final_change(time, gain_db, final_start, final_stop, limit_db):
    """Mean gain over [final_start, final_stop] less the mean over the equal window before it.

    Raises MeasurementError when the change exceeds `limit_db`, since the final value of a run
    that is still moving would shift every settle time read against it.
    """
    time = np.asarray(time, float)
    gain_db = np.asarray(gain_db, float)
    length = final_stop - final_start
    earlier = (time >= final_start - length) & (time < final_start)
    window = (time >= final_start) & (time <= final_stop)
    if length <= 0 or time.size == 0 or final_start - length < time[0] - 1e-15:
        raise MeasurementError("the window before the final one lies outside the data")
    if earlier.sum() < 4 or window.sum() < 4:
        raise MeasurementError("final or earlier window holds fewer than four envelope points")
    change = float(np.mean(gain_db[window]) - np.mean(gain_db[earlier]))
    if not abs(change) <= limit_db:
        raise MeasurementError(
            f"gain still moves {change:+.4f} dB between the last two {length * 1e9:.0f} ns windows "
            f"(limit {limit_db} dB): the run ends before it has settled")
    return change


def worst(values, sense):
    """The worst entry of a {name: value} map: the largest for sense 'max', the smallest for 'min'."""
    if not values:
        raise MeasurementError("nothing to pick the worst of")
    if sense not in ("max", "min"):
        raise MeasurementError(f"unknown sense {sense!r}")
    pick = max if sense == "max" else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]
