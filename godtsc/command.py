"""Helpers for the command benches that signoff runs."""

import sys
import warnings

from .fit import FitError
from .spice import SimulationError


def say(text):
    # Every line with '=' on a command bench's output is read as a figure.
    print(text.replace("=", " is "), file=sys.stderr, flush=True)


def run(main, name):
    """Run a bench's main, turning every expected failure into a message and exit code 1."""
    warnings.showwarning = lambda message, category, *rest: say(f"{category.__name__}: {message}")
    try:
        main()
    except (SimulationError, FitError, ValueError, KeyError, OSError) as error:
        say(f"{name} bench failed: {type(error).__name__} {error}")
        sys.exit(1)
