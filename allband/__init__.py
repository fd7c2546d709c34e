# ----------------------------------------------------------------------------
# __init__.py    allband measurement code
# ----------------------------------------------------------------------------
"""Measurement code for the allband LNA benches."""


class MeasurementError(Exception):
    """A record that is missing, garbled or too short to give a figure."""
