# =============================================================================
# __init__.py    steerswitch measurement package
# =============================================================================


class MeasurementError(Exception):
    """Raised when an input is missing, garbled or cannot give the figure."""
