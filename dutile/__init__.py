"""Dutile: a current-steering DAC + LC balun array compiler for IHP SG13G2."""
__version__ = "0.1.0"
