"""Sigma With Equivalent Mismatch Sources."""

__version__ = "0.1.0"


class SwemsError(Exception):
    """An input or a run that SWEMS refuses, with the reason in the message."""
