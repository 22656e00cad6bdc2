# =============================================================================
# compression.py    1 dB compression point from a power sweep
# =============================================================================
import numpy as np

from steerswitch import MeasurementError


def p1db(input_dbm, output_dbm):
    """Input P1dB against the gain at the lowest power.

    Returns (p1db_dbm, is_lower_bound, gain_drop_at_top_db). When the sweep never reaches 1 dB of
    compression the highest input power is returned as a lower bound; nothing is extrapolated.
    """
    input_dbm = np.asarray(input_dbm, float)
    output_dbm = np.asarray(output_dbm, float)
    if input_dbm.shape != output_dbm.shape or input_dbm.size < 3:
        raise MeasurementError("need at least three input and output powers of equal count")
    if not np.all(np.isfinite(input_dbm)) or not np.all(np.isfinite(output_dbm)):
        raise MeasurementError("a power is not finite")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input powers must rise")

    gain = output_dbm - input_dbm
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        return float(input_dbm[-1]), True, float(drop[-1])

    upper = int(beyond[0])
    lower = upper - 1
    share = (1.0 - drop[lower]) / (drop[upper] - drop[lower])
    point = input_dbm[lower] + share * (input_dbm[upper] - input_dbm[lower])
    return float(point), False, float(drop[-1])
