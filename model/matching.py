"""Matching figures"""

import re

import numpy as np

FINE_UNITS = 127
FINE_IDLE = 32
STRING_SEGMENTS = 64
GRID_LEVELS = 4

_LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_figures(path):
    """Return {name: value} from the 'name = number' lines of an ngspice print.

    Every non-blank line must be such a pair, and a name may appear once.
    """
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            match = _LINE.match(line)
            if not match:
                raise ValueError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {text!r} is not a number")
            if not np.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            if name in figures:
                raise ValueError(f"{path}:{number}: {name} appears twice")
            figures[name] = value
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures


def spread(values):
    """Sample sigma over mean of equal devices from one run."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a spread needs at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    mean = values.mean()
    if mean <= 0:
        raise ValueError("a spread needs a positive mean")
    return float(values.std(ddof=1) / mean)


def segment_drops(taps):
    """Voltage across each string segment, from the top tap (VDDA) down."""
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or taps.size != STRING_SEGMENTS + 1:
        raise ValueError(f"the string needs {STRING_SEGMENTS + 1} tap voltages, top first")
    drops = -np.diff(taps)
    if not np.all(drops > 0):
        raise ValueError("the taps do not fall monotonically down the string")
    return drops


def static_coefficient(level, msb_current, fine_unit_current, load_p, load_n, taps):
    """Correction in LSB that balances the DAC against the string at a grid level.

    At level m the thermometer code puts m cells on OUTN, the fine section holds
    32 - c units on OUTN and 95 + c on OUTP, and the string gives VREFP - VREFN
    from taps 64 - 4m and 4m. The loop settles where V(OUTP) - V(OUTN) equals
    that reference, so c comes out of one linear equation. msb_current is the
    sum of the 15 cells, which a grid level 0 or 15 takes whole; the offset of
    the comparator is left out.
    """
    if level not in (0, 15):
        raise ValueError("only levels 0 and 15 take the cells whole")
    if fine_unit_current <= 0 or msb_current <= 0 or load_p <= 0 or load_n <= 0:
        raise ValueError("currents and loads must be positive")
    taps = np.asarray(taps, dtype=float)
    segment_drops(taps)
    cells_n = msb_current if level == 15 else 0.0
    cells_p = msb_current - cells_n
    tap = GRID_LEVELS * level
    reference = taps[STRING_SEGMENTS - tap] - taps[tap]
    current_n = cells_n + FINE_IDLE * fine_unit_current
    current_p = cells_p + (FINE_UNITS - FINE_IDLE) * fine_unit_current
    balance = load_n * current_n - load_p * current_p - reference
    return float(balance / (fine_unit_current * (load_n + load_p)))
