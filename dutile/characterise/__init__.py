"""Characterisation of the DAC array driving the balun (issue 7)."""
