"""desgap: sizing and layout of bandgap references on IHP SG13G2."""
