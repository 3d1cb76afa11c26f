"""Sizing tool for the class-C VCO of aither-kick."""

__version__ = "0.1.0"
