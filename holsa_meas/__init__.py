"""Measurement code for the HOLSA benches."""


class MeasurementError(RuntimeError):
    """A record is missing, garbled, or lacks the event that a figure needs."""
