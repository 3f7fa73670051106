"""Soard: measurements and model of the 10-bit current-steering ramp DAC."""
