"""Blocks of xo32k, each a function that draws a cell."""

from . import bias_ref, xo_ccap, xo_route

BLOCKS = {"bias_ref": bias_ref.build, "xo_ccap": xo_ccap.build, "xo_route": xo_route.build}

# Matched groups that the centroid check holds in each block, as its command-line specs
CENTROIDS = {"xo_ccap": xo_ccap.CENTROIDS}

# Guard rings and shields that the guard check holds in each block
GUARDS = {"bias_ref": bias_ref.GUARDS, "xo_ccap": xo_ccap.GUARDS, "xo_route": xo_route.GUARDS}

__all__ = ["BLOCKS", "CENTROIDS", "GUARDS", "bias_ref", "xo_ccap", "xo_route"]
