"""Trim and code-to-temperature conversion for OttTileThermometer."""

from .conversion import TrimRecord, frequency, reading
from .trim import (choose_itrim, choose_rtrim, fit_curvature, fit_shared_curvature, predict_f25, predict_ratios,
                   slope, worst)

__all__ = ["TrimRecord", "frequency", "reading", "choose_itrim", "choose_rtrim", "fit_curvature", "fit_shared_curvature",
           "predict_f25", "predict_ratios", "slope", "worst"]
