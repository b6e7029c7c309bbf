from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.corners import worst_corner
from measure.noise import noise_figure_db
from measure.records import sample_figures
from measure.sequencer import MODES, clock_grid, wakeup_windows
from measure.settling import crossings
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


# SEQUENCER LATENCY
def edge_after(after, at, name, start):
    edge = int(np.count_nonzero(after < at))
    if edge == 0:
        raise MeasureError(f"{name} moves before the first rising clock edge after PD falls at {start * 1e6:.6g} us")
    return edge, float(at - after[edge - 1])


def level_changes(time, signal, level, start, stop):
    changes = [(at, rising) for rising in (True, False) for at in crossings(time, signal, level, rising=rising)
               if start < at < stop]
    return sorted(changes)


def sequencer_latency(table, outputs):
    """Each wake-up's PD phase, its mode pin changes, and each output's changes of level with the rising clock edge
    after PD's fall that each follows."""
    time = table["time"]
    level, edges, period = clock_grid(table)

    wakeups = []
    for start, stop in wakeup_windows(time, table["v(pd)"], level):
        before, after = edges[edges <= start], edges[edges > start]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"PD falls at {start * 1e6:.6g} us without a rising clock edge on either side")
        steps = {}
        for name in outputs:
            if np.interp(start, time, table[name]) > level:
                raise MeasureError(f"{name} is already high when PD falls at {start * 1e6:.6g} us")
            steps[name] = []
            for at, rising in level_changes(time, table[name], level, start, stop):
                edge, delay = edge_after(after, at, name, start)
                # A delay of more than half a period could as well belong to the next edge.
                if delay > period / 2:
                    raise MeasureError(f"{name} moves {delay / period:.2f} periods after edge {edge}, so its edge is "
                                       f"not clear")
                if steps[name] and steps[name][-1]["edge"] == edge:
                    raise MeasureError(f"{name} moves more than once after edge {edge} in the wake-up from "
                                       f"{start * 1e6:.6g} us")
                steps[name].append({"edge": edge, "delay": delay, "since_pd": float(at - start), "rising": rising,
                                    "at": float(at)})
        pins = {}
        for pin in MODES.values():
            pins[pin] = []
            for at, rising in level_changes(time, table[pin], level, start, stop):
                edge = int(np.count_nonzero(after < at))
                delay = at - (after[edge - 1] if edge else start)
                pins[pin].append({"edge": edge, "delay": float(delay), "rising": rising, "at": float(at)})
        wakeups.append({"start": float(start), "after_edge": float(start - before[-1]),
                        "before_edge": float(after[0] - start), "steps": steps, "pins": pins})
    return wakeups
