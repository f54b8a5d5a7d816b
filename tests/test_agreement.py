"""Charge measurements of the agreement bench"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement_charges  # noqa: E402

PERIOD = 5e-9
CURRENT = 250e-6


def stepped_current(delay, edges):
    """Current that swaps sign at each window start plus delay, on a 1 ps grid."""
    time = np.arange(0, 30e-9, 1e-12)
    current = np.full(time.size, CURRENT)
    sign = 1.0
    for edge in edges:
        sign = -sign
        current[time >= edge + agreement_charges.array.WINDOW_DELAY + delay] = sign * CURRENT
    return time, current


def test_window_charge_of_a_late_step():
    print("checking that a step 0.6 ns late leaves 2 I d = 300 fC in its window")
    edges = np.array([5e-9, 10e-9, 15e-9])
    time, current = stepped_current(0.6e-9, edges)
    charges, levels = agreement_charges.window_charges(time, current, edges)
    assert charges == pytest.approx([2 * CURRENT * 0.6e-9, -2 * CURRENT * 0.6e-9, 2 * CURRENT * 0.6e-9], rel=1e-3)
    assert levels == pytest.approx([-CURRENT, CURRENT, -CURRENT])


def test_line_figures_take_rise_and_fall_in_either_order():
    print("checking rise and fall charges for a line that starts on OUTN and one on OUTP")
    charges = np.array([1e-15, 5e-15, -3e-15])
    current, rise, fall = agreement_charges.line_figures([1, 0, 1], charges, np.array([CURRENT, -CURRENT, CURRENT]))
    assert (current, rise, fall) == pytest.approx((CURRENT, -4e-15, 4e-15), rel=1e-9, abs=1e-21)
    current, rise, fall = agreement_charges.line_figures([0, 1, 0], charges, np.array([-CURRENT, CURRENT, -CURRENT]))
    assert (current, rise, fall) == pytest.approx((CURRENT, 4e-15, -4e-15), rel=1e-9, abs=1e-21)


def test_line_figures_refuse_a_current_on_the_wrong_side():
    print("checking that a swapped switch is refused")
    with pytest.raises(SystemExit):
        agreement_charges.line_figures([1, 0, 1], np.zeros(3), np.array([CURRENT, CURRENT, CURRENT]))
