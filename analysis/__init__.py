"""Measurements behind the figures that the modulator's benches print."""


class MeasurementError(Exception):
    """A measurement that cannot be made from the data it was given."""
