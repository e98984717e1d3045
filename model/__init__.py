"""sieslice peak-distortion model"""

from . import budget, cdr, char, lane, pda
from .char import CharError, load
from .lane import Lane, ModelError

__all__ = ["budget", "cdr", "char", "lane", "pda", "CharError", "ModelError", "Lane", "load"]
