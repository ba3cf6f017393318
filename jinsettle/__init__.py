"""Settling and linearity sizing of switched-capacitor stages on IHP SG13G2."""
