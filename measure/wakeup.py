import numpy as np

from measure import MeasureError
from measure.settling import crossings, settling_time, window_mean

RUN_TIME = 5.6e-6  # s
FINAL_WINDOW = 1e-6  # s
CURRENT_BAND = 0.02  # of the final drain current
WELL_BAND = 0.010  # V
COLUMNS = ["v(pd)", "v(ready)", "v(vdd)", "vwell", "isense", "ivdd"]


def wakeup_figures(table):
    time = table["time"]
    half = table["v(vdd)"] / 2

    # PD FALL AND READY RISE
    falls = crossings(time, table["v(pd)"], half, rising=False)
    if falls.size == 0:
        raise MeasureError("PD never falls")
    pd_fall = falls[0]
    if np.any(crossings(time, table["v(pd)"], half, rising=True) > pd_fall):
        raise MeasureError("PD rises again after it fell")
    rises = crossings(time, table["v(ready)"], half, rising=True)
    rises = rises[rises > pd_fall]
    if rises.size == 0:
        raise MeasureError("READY never rises after PD fell")
    ready_delay = rises[0] - pd_fall

    # FINAL VALUES
    final_current = window_mean(time, table["isense"], FINAL_WINDOW)
    final_well = window_mean(time, table["vwell"], FINAL_WINDOW)
    power = window_mean(time, table["v(vdd)"] * table["ivdd"], FINAL_WINDOW)
    if final_current == 0:
        raise MeasureError("the drain current sense reads zero at the end of the run")
    if power <= 0:
        raise MeasureError(f"the supply delivers {power:.3g} W, but ivdd must be the current drawn from VDD, positive")

    # SETTLING
    current_band = CURRENT_BAND * abs(final_current)
    for name, final, band in (("isense", final_current, current_band), ("vwell", final_well, WELL_BAND)):
        if abs(np.interp(pd_fall, time, table[name]) - final) <= band:
            raise MeasureError(f"{name} is already at its final value when PD falls, so nothing woke")
    current_settle = settling_time(time, table["isense"], pd_fall, final_current, current_band)
    well_settle = settling_time(time, table["vwell"], pd_fall, final_well, WELL_BAND)
    settle = max(current_settle, well_settle)

    return {
        "settle_us": settle * 1e6,
        "current_settle_us": current_settle * 1e6,
        "well_settle_us": well_settle * 1e6,
        "t_ready_us": ready_delay * 1e6,
        "ready_margin_ns": (ready_delay - settle) * 1e9,
        "vwell_v": final_well,
        "p_active_mw": power * 1e3,
    }


def fall_rise_fall(table):
    """Times at which PD falls, rises and falls again."""
    half = table["v(vdd)"] / 2
    falls = crossings(table["time"], table["v(pd)"], half, rising=False)
    rises = crossings(table["time"], table["v(pd)"], half, rising=True)
    if falls.size != 2 or rises.size != 1:
        raise MeasureError(f"PD must fall, rise and fall again, but it falls {falls.size} times and rises "
                           f"{rises.size} times")
    return falls, rises


def interrupt_figures(table):
    time = table["time"]
    falls, rises = fall_rise_fall(table)

    # INTERRUPTED WAKE-UP
    interrupted = (time >= falls[0]) & (time <= falls[1])
    ready_max = float(np.max(table["v(ready)"][interrupted]))

    # WAKE-UP FROM THE SECOND FALL
    # The run from PD's rise on holds a single fall, which the uninterrupted wake-up's figures read.
    later = time >= rises[0]
    figures = wakeup_figures({name: values[later] for name, values in table.items()})
    return {"ready_max_v": ready_max, **figures}
