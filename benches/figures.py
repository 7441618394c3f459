"""Figures out of simulation logs: the last "name = number" line of a name."""

import math
import re

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(text, name):
    """Value of the last line "name = number" in text; ValueError if absent or not a finite number."""
    found = None
    for line in text.splitlines():
        m = re.match(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", line)
        if m:
            found = m.group(1)
    if found is None:
        raise ValueError(f"no line '{name} = ...' in the log")
    if not re.fullmatch(_NUMBER, found):
        raise ValueError(f"'{name} = {found}' is not a number")
    value = float(found)
    if not math.isfinite(value):
        raise ValueError(f"'{name} = {found}' is not finite")
    return value


def read_figures(text, names):
    """A dict of read_figure for each name."""
    return {name: read_figure(text, name) for name in names}


def read_code(text, name="code"):
    """A trim code: a whole number from 0 to 63, printed as "code = N"."""
    value = read_figure(text, name)
    if value != int(value) or not 0 <= value <= 63:
        raise ValueError(f"'{name} = {value}' is not a 6-bit code")
    return int(value)
