"""Post-run measurements of the Sarp front end that ngspice can't make itself."""


class MeasurementError(Exception):
    """The data given can't decide the figure asked for."""
