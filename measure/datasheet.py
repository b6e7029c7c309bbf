from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.corners import worst_corner
from measure.noise import noise_figure_db
from measure.records import sample_figures
from measure.spice import read_wrdata

FREQUENCY_TOLERANCE = 1e-6  # relative


def noise_figure_sweep(path, start, stop):
    table = read_wrdata(path, ["inoise_spectrum"], scale="frequency")
    frequency = table["frequency"]
    if frequency[0] > start * (1 + FREQUENCY_TOLERANCE) or frequency[-1] < stop * (1 - FREQUENCY_TOLERANCE):
        raise MeasureError(f"{path} spans {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz, not "
                           f"{start / 1e9:.6g} to {stop / 1e9:.6g} GHz, so its sweep is another or was cut short")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path} holds no sweep of rising frequency")
    return frequency, np.array([noise_figure_db(value) for value in table["inoise_spectrum"]])


def at_point(frequency, values, point):
    index = np.flatnonzero(np.isclose(frequency, point, rtol=FREQUENCY_TOLERANCE, atol=0))
    if index.size != 1:
        raise MeasureError(f"the sweep has no point at {point / 1e9:.6g} GHz")
    return float(values[index[0]])


def corner_range(values, typical):
    if typical not in values:
        raise MeasureError(f"there is no value at the typical corner {typical}")
    low = worst_corner("min", values)
    high = worst_corner("max", values)
    return low, values[typical], high


def run_figures(folder, names):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing, so the run was not made")
    figures = sample_figures(folder)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{folder} has no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}
