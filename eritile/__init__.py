"""Tile library and layout compiler for gm-C ladder filters on IHP SG13G2."""
