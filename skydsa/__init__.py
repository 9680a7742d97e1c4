# ----------------------------------------------------------------------------
# __init__.py  SKYDSA measurement and model package
# ----------------------------------------------------------------------------
"""Reductions of the SKYDSA benches and the cascade model."""

STEP_DB = 0.5
BITS = 6
CODES = 2 ** BITS
Z0 = 50.0
T0 = 290.0
BOLTZMANN = 1.380649e-23


class MeasureError(RuntimeError):
    """Raised when a bench's data are missing, garbled or can't give a figure."""
