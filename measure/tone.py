import math

import numpy as np

from measure import MeasureError
from measure.settling import crossings

CYCLES = 100
LARGEST_STEP = 1 / 8  # of a period
HARMONICS = 3


def fit_tone(time, signal, frequency):
    # Least squares on the raw time points, which ngspice spaces unevenly. The harmonics and an offset are fitted
    # too, because on uneven points they would otherwise leak into the fundamental. Returns A and phi of
    # A cos(2 pi f t + phi).
    omega = 2 * math.pi * frequency
    columns = [np.ones_like(time)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.cos(harmonic * omega * time), np.sin(harmonic * omega * time)]
    (_, cosine, sine, *_), *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def fit_tones(time, signal, frequencies):
    # Amplitudes of A cos(2 pi f t + phi) at each frequency, by least squares with an offset. Over a window of
    # whole periods of every frequency the columns are orthogonal, so no tone leaks into another.
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        columns += [np.cos(omega * time), np.sin(omega * time)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), signal, rcond=None)
    return [math.hypot(solution[1 + 2 * index], solution[2 + 2 * index]) for index in range(len(frequencies))]


def gain_figures(table, frequency, vdd):
    time = table["time"]
    period = 1 / frequency

    rises = crossings(time, table["v(ready)"], vdd / 2, rising=True)
    if rises.size == 0:
        raise MeasureError("READY never rises")
    cycles = (time[-1] - rises[0]) * frequency
    if cycles < CYCLES:
        raise MeasureError(f"the run holds {cycles:.1f} cycles after READY rose, fewer than {CYCLES}")

    inside = time >= time[-1] - CYCLES * period
    window = time[inside]
    step = np.max(np.diff(window))
    if step > LARGEST_STEP * period:
        raise MeasureError(f"the time step reaches {step / period:.2f} of a period in the last {CYCLES} cycles, "
                           f"more than {LARGEST_STEP:.3g}")

    source, _ = fit_tone(window, table["v(src)"][inside], frequency)
    output, _ = fit_tone(window, table["v(rfout)"][inside], frequency)
    if source == 0 or output == 0:
        raise MeasureError("the source or the output carries no tone")

    # v(src) is the open-circuit voltage, so the available input is half of it in a matched 50 ohm.
    return {"gain_db": 20 * math.log10(2 * output / source)}
