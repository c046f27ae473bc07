"""Sizing of tapered matrix distributed amplifiers on IHP SG13G2."""

__version__ = "0.1.0"
