# Measurement errors


class MeasurementError(Exception):
    """An input that a measurement cannot trust: missing, garbled or on the wrong sweep."""
