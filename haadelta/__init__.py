"""haadelta measurement"""
from .bitstream import Conversion, MeasureError, load, read_conversion, worst_error
from .raw import RawFileError, read_plots, read_raw

__all__ = ["Conversion", "MeasureError", "RawFileError", "load", "read_conversion", "read_plots", "read_raw",
           "worst_error"]
