"""The composite's layout is drawn by shuntpeak/layout/composite.py (registered as `composite`)."""
from ...layout import composite  # noqa: F401  (registers the cell)

CELL = "composite"
