"""The z-domain loop model of lagoon-txclk (the architecture, Model)."""
from .fit import Fit
from .loop import Loop
from . import analysis, trim_rule

__all__ = ["Fit", "Loop", "analysis", "trim_rule"]
