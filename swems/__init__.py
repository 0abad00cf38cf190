"""Sigma With Equivalent Mismatch Sources."""

__version__ = "0.1.0"


class SwemsError(Exception):
    """An input or a run that SWEMS refuses, with the reason in the message."""


def counted(count, noun, plural=None):
    """'1 transistor' or '3 transistors'; plural where adding s does not give it."""
    return f"{count} {noun if count == 1 else plural or noun + 's'}"
