"""haven-sizer: sizing tool for a K-band receiver front end on IHP SG13G2.

The engine knows no block: each block is a folder under blocks/ with its own sizing,
templates, layout script and benches.
"""

__version__ = "0.1.0"
