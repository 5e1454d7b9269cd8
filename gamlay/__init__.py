"""Compact SG13G2 layout primitives and the 60 GHz receive blocks built from them."""

__version__ = "0.1.0"
