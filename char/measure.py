import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, volts, level, edge, after=0.0):
    """First time after `after` at which the waveform crosses `level` going up
    (edge = "rise") or down (edge = "fall"), by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if time.size < 2 or time.size != volts.size:
        raise MeasureError("a waveform needs two or more points of time and voltage")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"no edge '{edge}'")
    above = volts >= level if edge == "rise" else volts <= level
    for index in np.flatnonzero(above[1:] & ~above[:-1]) + 1:
        t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
        moment = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0)) if v1 != v0 else float(t1)
        if moment >= after:
            return moment
    raise MeasureError(f"the waveform never {'rises' if edge == 'rise' else 'falls'} through {level:.4g} V "
                       f"after {after:.4g} s")


def delay(time, vin, vout, vdd, in_edge, out_edge, after=0.0, threshold=0.5):
    """From the input's to the output's crossing of threshold * vdd, both the
    first after `after`. A slow input edge can leave the output crossing first,
    which gives a negative delay."""
    start = crossing(time, vin, threshold * vdd, in_edge, after)
    return crossing(time, vout, threshold * vdd, out_edge, after) - start


def transition(time, volts, vdd, edge, after=0.0, lower=0.2, upper=0.8):
    """Time between the lower and upper thresholds of one edge."""
    first, second = (lower, upper) if edge == "rise" else (upper, lower)
    start = crossing(time, volts, first * vdd, edge, after)
    return crossing(time, volts, second * vdd, edge, start) - start


def charge(time, current, start, stop):
    """Integral of the current from start to stop, trapezoid rule with the ends
    interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def settled(volts, vdd, value, share=0.1):
    """Whether a voltage lies within share * vdd of the rail for logic value."""
    return abs(volts - value * vdd) <= share * vdd


def slowest(values):
    """The side state with the largest value, and that value."""
    if not values:
        raise MeasureError("no side state was measured")
    state = max(values, key=lambda key: values[key])
    return state, values[state]
