import numpy as np

from measure import MeasureError
from measure.corners import worst_corner

SETTLE_SHARE = 0.01  # of the edge's charge, over the last fifth of its window


def charge(time, current):
    """Charge delivered into a pin from the start of the run, by the trapezoidal rule."""
    steps = np.diff(time) * (current[1:] + current[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)])


def edge_capacitance(time, current, vdd, start, window, rising):
    """Charge into a pin over one edge of its swing and the window after it, over the swing, in farads."""
    if vdd <= 0:
        raise MeasureError(f"the swing of {vdd:.6g} V is not positive")
    if start < time[0] or start + window > time[-1]:
        raise MeasureError(f"the run from {time[0]:.6g} s to {time[-1]:.6g} s does not hold the window from "
                           f"{start:.6g} s to {start + window:.6g} s")
    delivered = charge(time, current)
    before, late, after = np.interp([start, start + 0.8 * window, start + window], time, delivered)
    moved = after - before
    edge = "rise" if rising else "fall"
    capacitance = (moved if rising else -moved) / vdd
    if capacitance <= 0:
        raise MeasureError(f"the {edge} at {start:.6g} s takes {capacitance * 1e15:.6g} fF, so the current is read "
                           f"with the wrong sign or the pin does not move")
    # A pin that still draws current at the end of its window has a resistive path, so its charge says nothing.
    if abs(after - late) > SETTLE_SHARE * abs(moved):
        raise MeasureError(f"the charge after the {edge} at {start:.6g} s is still moving by "
                           f"{abs((after - late) / moved):.1%} in the last fifth of its window")
    return capacitance


def largest(values):
    """The largest of named values, such as both edges or every corner, whatever their order."""
    return worst_corner("max", values)[1]
