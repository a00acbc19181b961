# ----------------------------------------------------------------------------
# __init__.py   Orcette LNA measurement package
# ----------------------------------------------------------------------------
"""Measurements of the Orcette LNA from ngspice results."""
