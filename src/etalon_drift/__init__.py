"""Regression bench for the sequential cells of the sky130 kit."""

__version__ = "0.1.0"
