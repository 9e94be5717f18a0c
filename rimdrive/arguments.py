"""Command-line value types with the project's own messages."""

import argparse


def whole(text):
    """An integer option value."""
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is no whole number") from None


def one_of(*values):
    """An option value that must be one of values, of their type."""
    def parse(text):
        for value in values:
            if str(value) == str(text):
                return value
        raise argparse.ArgumentTypeError(f"'{text}' is not one of {', '.join(str(value) for value in values)}")
    return parse


def metavar(*values):
    return "{" + ",".join(str(value) for value in values) + "}"
