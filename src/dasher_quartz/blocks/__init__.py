"""Blocks of xo32k, each a function that draws a cell."""

from .bias_ref import build as bias_ref

BLOCKS = {"bias_ref": bias_ref}

__all__ = ["BLOCKS", "bias_ref"]
