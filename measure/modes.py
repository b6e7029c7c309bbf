import numpy as np

from measure import MeasureError
from measure.settling import crossings, settling_time, window_mean
from measure.wakeup import CURRENT_BAND, WELL_BAND, fall_rise_fall, wakeup_figures

FINAL_WINDOW = 0.5e-6  # s, before the next change
READY_EDGE = 4  # rising clock edges after a change, after which READY must be low
READY_DELAY = 100e-9  # s, after that edge
PINS = {"v(low_gain)": "low_gain", "v(low_power)": "low_power"}
OUTPUTS = {"v(low_gain)": "gain_sel", "v(low_power)": "power_sel"}
COLUMNS = ["v(pd)", "v(clk)", "v(ready)", "v(vdd)", "v(low_gain)", "v(low_power)", "gain_sel",
           "power_sel", "vwell", "isense", "ivdd"]


def until(table, stop):
    inside = table["time"] <= stop
    return {name: values[inside] for name, values in table.items()}


def change_figures(table, change, following):
    """Settling, READY margin and READY level after one pin change made while awake."""
    part = until(table, following)
    time = part["time"]
    half = part["v(vdd)"] / 2

    # FINAL VALUES
    final_current = window_mean(time, part["isense"], FINAL_WINDOW)
    final_well = window_mean(time, part["vwell"], FINAL_WINDOW)
    if final_current == 0:
        raise MeasureError(f"the drain current sense reads zero before {following:.6g} s")

    # SETTLING
    current_settle = settling_time(time, part["isense"], change, final_current, CURRENT_BAND * abs(final_current))
    well_settle = settling_time(time, part["vwell"], change, final_well, WELL_BAND)
    settle = max(current_settle, well_settle)

    # READY
    rises = crossings(time, part["v(ready)"], half, rising=True)
    rises = rises[rises > change]
    if rises.size == 0:
        raise MeasureError(f"READY does not rise between the change at {change:.6g} s and {following:.6g} s")
    edges = crossings(time, part["v(clk)"], half, rising=True)
    edges = edges[edges > change]
    if edges.size < READY_EDGE:
        raise MeasureError(f"fewer than {READY_EDGE} rising clock edges follow the change at {change:.6g} s")
    # The window ends at the clock edge that raises READY, so that its own edge is not read as a glitch.
    start = edges[READY_EDGE - 1] + READY_DELAY
    stop = edges[edges < rises[0]][-1]
    if start >= stop:
        raise MeasureError(f"READY rises {(rises[0] - change) * 1e9:.0f} ns after the change at {change:.6g} s, "
                           f"before the window in which it must be low")
    low = (time >= start) & (time <= stop)
    return {
        "settle_us": settle * 1e6,
        "ready_margin_ns": (rises[0] - change - settle) * 1e9,
        "ready_max_v": float(np.max(part["v(ready)"][low])),
        "p_mw": window_mean(time, part["v(vdd)"] * part["ivdd"], FINAL_WINDOW) * 1e3,
    }


def mode_figures(table):
    time = table["time"]
    half = table["v(vdd)"] / 2

    falls, rises = fall_rise_fall(table)

    # CHANGES WHILE AWAKE
    changes = []
    for column, pin in PINS.items():
        for rising in (True, False):
            for moment in crossings(time, table[column], half, rising=rising):
                if falls[0] < moment < rises[0]:
                    changes.append((moment, f"{pin}_{'rise' if rising else 'fall'}"))
    changes.sort()
    if not changes:
        raise MeasureError("no mode pin changes while PD is low")

    figures = {}
    events = []
    for index, (moment, name) in enumerate(changes):
        following = changes[index + 1][0] if index + 1 < len(changes) else rises[0]
        result = change_figures(table, moment, following)
        events.append(result)
        figures[f"settle_{name}_us"] = result["settle_us"]
        figures[f"margin_{name}_ns"] = result["ready_margin_ns"]
        figures[f"p_{name}_mw"] = result["p_mw"]

    # WAKE-UP INTO THE MODE ASKED FOR
    # The run from PD's rise on holds a single fall, which the wake-up's own figures read.
    later = time >= rises[0]
    wake = wakeup_figures({name: values[later] for name, values in table.items()})
    for column, output in OUTPUTS.items():
        if (table[column][-1] > half[-1]) != (table[output][-1] > half[-1]):
            raise MeasureError(f"{output} ends at {table[output][-1]:.3g} V with {column} at {table[column][-1]:.3g} V")

    figures.update({
        "settle_wake_us": wake["settle_us"],
        "margin_wake_ns": wake["ready_margin_ns"],
        "settle_us": max([event["settle_us"] for event in events] + [wake["settle_us"]]),
        "ready_margin_ns": min([event["ready_margin_ns"] for event in events] + [wake["ready_margin_ns"]]),
        "ready_max_v": max(event["ready_max_v"] for event in events),
    })
    return figures
