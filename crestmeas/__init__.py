"""Figures of the crest-ladder transistor benches from ngspice raw files."""


class MeasureError(Exception):
    """A figure cannot be measured from the run as given."""
