"""TopMetal2 inductors and shorted stubs: drawing, trace, solve and the analytic model."""
