"""Blocks of xo32k, each a function that draws a cell."""

from . import bias_ref, xo_ccap

BLOCKS = {"bias_ref": bias_ref.build, "xo_ccap": xo_ccap.build}

# Matched groups that the centroid check holds in each block, as its command-line specs
CENTROIDS = {"xo_ccap": xo_ccap.CENTROIDS}

__all__ = ["BLOCKS", "CENTROIDS", "bias_ref", "xo_ccap"]
