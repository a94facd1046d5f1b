"""Python model of the converter: transfer equations, conversions and spectra."""

from model.cbsc_model import MeasurementError, Parameters, convert, sndr_over_seeds, staircase_codes

__all__ = ["MeasurementError", "Parameters", "convert", "sndr_over_seeds", "staircase_codes"]
