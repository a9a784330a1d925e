"""Blocks of xo32k, each a function that draws a cell."""

from . import bias_ref

BLOCKS = {"bias_ref": bias_ref.build}

__all__ = ["BLOCKS", "bias_ref"]
