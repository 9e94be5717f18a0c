"""rimdrive: sizing of switching RF output stages on IHP SG13G2."""

__version__ = "0.1.0"
