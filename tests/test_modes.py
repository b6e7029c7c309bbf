import math

import numpy as np
import pytest

from measure import MeasureError
from measure.modes import COLUMNS, mode_figures
from measure.spice import read_wrdata
from tables import run_post, write_table

VDD = 1.1
EDGE = 1e-9
RUN_TIME = 23.5e-6  # s, the bench's run
PERIOD = 250e-9
FIRST_EDGE = 125e-9
FULL = 0.06  # V across the load coil's loss at full power
TAU = 0.3e-6
WELL = 0.4
KICK = 0.004  # V, well kick at the low-power load
SUPPLY = 0.6e-3  # A

# (pin, time of change, level after); the load comes two edges after the first edge that sees it
CHANGES = [("low_power", 5.115e-6, 1), ("low_power", 9.115e-6, 0), ("low_gain", 13.115e-6, 1)]
PD_EDGES = [(0.126e-6, 0), (17e-6, 1), (18.126e-6, 0)]
SECOND_POWER = 17.5e-6


def step(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0, 1)


def load_time(change):
    first = FIRST_EDGE + math.ceil((change - FIRST_EDGE) / PERIOD) * PERIOD
    return first + 2 * PERIOD


def waveforms(ready_delay=11 * PERIOD, ready_glitch=None, drop_change=None, power_end=1):
    rng = np.random.default_rng(5)
    time = np.sort(np.concatenate(([0.0, RUN_TIME], rng.uniform(0, RUN_TIME, 50000))))
    table = {"time": time, "v(vdd)": np.full_like(time, VDD)}

    phase = np.mod(time - FIRST_EDGE, PERIOD)
    table["v(clk)"] = np.where(phase < PERIOD / 2, VDD, 0.0)

    pd = np.full_like(time, VDD)
    for moment, level in PD_EDGES:
        pd = np.where(time >= moment, VDD * level, pd)
    table["v(pd)"] = pd

    changes = [change for index, change in enumerate(CHANGES) if index != drop_change]
    pins = {"low_gain": np.zeros_like(time), "low_power": np.zeros_like(time)}
    for pin, moment, level in changes:
        pins[pin] = np.where(time >= moment, VDD * level, pins[pin])
    pins["low_power"] = np.where(time >= SECOND_POWER, VDD, pins["low_power"])
    table["v(low_gain)"], table["v(low_power)"] = pins["low_gain"], pins["low_power"]
    table["gain_sel"] = np.where(time > RUN_TIME - 2e-6, pins["low_gain"], 0.0)
    table["power_sel"] = np.where(time > RUN_TIME - 2e-6, VDD * power_end, 0.0)

    # first wake-up, then each load moves the current with one time constant
    wake = PD_EDGES[0][0]
    isense = FULL * (1 - np.exp(-np.clip(time - wake, 0, None) / TAU)) * (time > wake)
    vwell = WELL * (1 - np.exp(-np.clip(time - wake, 0, None) / TAU)) * (time > wake)
    ready = step(time, wake + 15 * PERIOD, 0, VDD)
    level = FULL
    for pin, moment, after in changes:
        load = load_time(moment)
        target = FULL / 2 if (pin == "low_power" and after) else FULL
        isense = np.where(time > load, target + (level - target) * np.exp(-(time - load) / TAU), isense)
        if pin == "low_power" and after:
            vwell = np.where(time > load, WELL - KICK * np.exp(-(time - load) / TAU), vwell)
        level = target
        ready = np.where(time > load, 0.0, ready) + step(time, load + ready_delay, 0, VDD) * (time > load)
    if ready_glitch is not None:
        ready = ready + step(time, ready_glitch, 0, 0.5) - step(time, ready_glitch + 20e-9, 0, 0.5)

    # PD high collapses everything, the second wake-up settles in low power
    second = PD_EDGES[2][0]
    asleep = (time > PD_EDGES[1][0]) & (time < second)
    isense = np.where(asleep, 0.0, isense)
    vwell = np.where(asleep, 0.0, vwell)
    ready = np.where(time > PD_EDGES[1][0], 0.0, ready) + step(time, second + 15 * PERIOD, 0, VDD)
    since = np.clip(time - second, 0, None)
    isense = np.where(time > second, FULL / 2 * (1 - np.exp(-since / TAU)), isense)
    vwell = np.where(time > second, WELL * (1 - np.exp(-since / TAU)), vwell)
    table.update({"v(ready)": ready, "isense": isense, "vwell": vwell,
                  "ivdd": np.where(time > wake, SUPPLY, 1e-9)})
    return table


def measured(folder, **changes):
    path = write_table(folder / "modes.txt", waveforms(**changes), ("time", *COLUMNS))
    return mode_figures(read_wrdata(path, COLUMNS, scale="time", stop=RUN_TIME))


# KNOWN ANSWERS
def test_settling_counts_from_the_pin_change(tmp_path):
    found = measured(tmp_path)
    for pin, moment, after in CHANGES[:2]:
        settle = load_time(moment) - moment + TAU * math.log((FULL / 2) / (0.02 * (FULL / 2 if after else FULL)))
        name = f"{pin}_{'rise' if after else 'fall'}"
        assert found[f"settle_{name}_us"] == pytest.approx(settle * 1e6, abs=3e-3)
        ready = load_time(moment) + 11 * PERIOD - moment
        assert found[f"margin_{name}_ns"] == pytest.approx((ready - settle) * 1e9, abs=3)
    assert found["settle_low_gain_rise_us"] == pytest.approx(0, abs=1e-9)
    assert found["ready_max_v"] == pytest.approx(0, abs=1e-12)
    assert found["p_low_gain_rise_mw"] == pytest.approx(VDD * SUPPLY * 1e3, rel=1e-6)
    assert found["settle_wake_us"] == pytest.approx(TAU * math.log(50) * 1e6, abs=3e-3)


def test_worst_of_each_figure_is_taken(tmp_path):
    found = measured(tmp_path)
    settles = [found[name] for name in found if name.startswith("settle_") and name != "settle_us"]
    margins = [found[name] for name in found if name.startswith("margin_")]
    assert found["settle_us"] == max(settles)
    assert found["ready_margin_ns"] == min(margins)


def test_ready_glitch_in_the_window_is_read(tmp_path):
    glitch = load_time(CHANGES[1][1]) + 2 * PERIOD
    found = measured(tmp_path, ready_glitch=glitch)
    assert found["ready_max_v"] == pytest.approx(0.5, abs=1e-3)


def test_ready_glitch_before_the_fourth_edge_is_not_read(tmp_path):
    found = measured(tmp_path, ready_glitch=CHANGES[1][1] + 0.3e-6)
    assert found["ready_max_v"] == pytest.approx(0, abs=1e-12)


def test_early_ready_gives_a_negative_margin(tmp_path):
    found = measured(tmp_path, ready_delay=3 * PERIOD)
    assert found["ready_margin_ns"] < 0


# GARBLED RUNS
def test_ready_that_never_returns_fails(tmp_path):
    with pytest.raises(MeasureError, match="READY does not rise"):
        measured(tmp_path, ready_delay=30e-6)


def test_mode_output_that_misses_its_pin_fails(tmp_path):
    with pytest.raises(MeasureError, match="power_sel"):
        measured(tmp_path, power_end=0)


def test_run_without_changes_fails(tmp_path):
    table = waveforms()
    table["v(low_gain)"][:] = 0
    table["v(low_power)"] = np.where(table["time"] >= SECOND_POWER, VDD, 0.0)
    path = write_table(tmp_path / "modes.txt", table, ("time", *COLUMNS))
    with pytest.raises(MeasureError, match="no mode pin changes"):
        mode_figures(read_wrdata(path, COLUMNS, scale="time", stop=RUN_TIME))


def test_truncated_output_fails(tmp_path):
    path = write_table(tmp_path / "modes.txt", waveforms(), ("time", *COLUMNS))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    result = run_post("modes_post.py", tmp_path)
    assert result.returncode != 0 and not result.stdout.strip()
