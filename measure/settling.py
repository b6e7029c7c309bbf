import numpy as np

from measure import MeasureError


def crossings(time, signal, level, rising):
    offset = np.asarray(signal - level, dtype=float)
    above = offset > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = offset[index], offset[index + 1]
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def window_mean(time, signal, width):
    start = time[-1] - width
    if start < time[0]:
        raise MeasureError(f"the run is shorter than the {width:.6g} s window")
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.trapezoid(values, times) / width)


def settling_time(time, signal, start, final, band):
    later = np.flatnonzero(time >= start)
    if later.size < 2:
        raise MeasureError(f"the run ends before {start:.6g} s")
    outside = np.abs(signal[later] - final) > band
    if not outside.any():
        return 0.0
    last = later[np.flatnonzero(outside)[-1]]
    if last == len(time) - 1:
        raise MeasureError("the signal is still outside its band at the end of the run")

    # band edge crossed between the last sample outside and the next one
    edge = final + np.copysign(band, signal[last] - final)
    beyond, within = signal[last] - edge, signal[last + 1] - edge
    crossing = time[last] + (time[last + 1] - time[last]) * beyond / (beyond - within)
    return float(crossing - start)
