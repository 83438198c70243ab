"""Measurements that turn ngspice output into figures."""


class MeasureError(ValueError):
    """A record could not be read or a figure could not be measured."""
