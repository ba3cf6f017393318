"""Errors of the project's own."""


class Error(Exception):
    """Bad input, a missing or unwritable file, or a failed run, which a command ends with one line."""
