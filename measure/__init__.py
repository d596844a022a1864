"""Measurement code for polethrow."""


class MeasurementError(Exception):
    """A measurement input is missing, garbled or does not cover the request."""
