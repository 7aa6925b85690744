"""Layout primitives and a distributed amplifier on IHP SG13G2."""

__version__ = "0.1.0"
