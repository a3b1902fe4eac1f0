"""Settings and CPU time of a command bench under signoff."""

import os
import resource

from elvaquad.spice import SpiceError


def cpu_seconds():
    """CPU time of this process and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def setting(name):
    """A number that signoff sets for the run, such as SIGNOFF_VDD."""
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise SpiceError(f"{name} is not set to a number; run under signoff") from None


def describe():
    return f"{os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}"
