"""Comparison LNA of issue 2: common-gate T-match, current-reuse, noise-cancelling (Zhao et al.)."""
from .netlist import NAME, build, load_sizing, netlist_text  # noqa: F401
