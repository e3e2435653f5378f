# ------------------------------------------------------------------------------
# __init__.py  Converter measurement package
# ------------------------------------------------------------------------------
"""Sine fit, spectrum and code-density measurements of the SAR converter."""

FULL_SCALE_V = 2.4
BITS = 8
LSB_V = FULL_SCALE_V / 2 ** BITS
