"""BareAreaSizer: least-area sizing of the Gm1 and Z1 N-path tile on IHP SG13G2."""

__version__ = "0.1.0"
