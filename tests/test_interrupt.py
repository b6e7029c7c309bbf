import math

import numpy as np
import pytest

from measure import MeasureError
from measure.spice import read_wrdata
from measure.wakeup import COLUMNS, interrupt_figures
from tables import run_post, write_table

VDD = 1.1
EDGE = 1e-9
FIRST_FALL = 0.126e-6
PD_RISE = 1.126e-6
SECOND_FALL = 2.126e-6 + EDGE / 2  # 50% point of the PD edge
RUN_TIME = 7.6e-6  # s, the bench's run
CURRENT_TAU = 0.45e-6
CURRENT_FINAL = 0.065
WELL_FINAL = 0.42
WELL_TAU = 0.2e-6
SUPPLY_CURRENT = 0.6e-3


def step(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0, 1)


def waveforms(ready_after=3.6e-6, ready_pulse=None, pd_rise=PD_RISE, stop=RUN_TIME):
    # The bias starts to wake at the first fall, collapses while PD is high and wakes again from the second.
    # ready_pulse (start, width, level) puts a pulse on READY.
    rng = np.random.default_rng(11)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, 40000))))
    second = SECOND_FALL - EDGE / 2

    pd = VDD - step(time, FIRST_FALL, 0, VDD) + step(time, pd_rise, 0, VDD) - step(time, second, 0, VDD)
    ready = step(time, second + ready_after, 0, VDD)
    if ready_pulse is not None:
        start, width, level = ready_pulse
        ready += step(time, start, 0, level) - step(time, start + width, 0, level)

    first = (time > FIRST_FALL) & (time < pd_rise)
    since_first = np.clip(time - FIRST_FALL, 0, None)
    since = np.clip(time - SECOND_FALL, 0, None)
    isense = CURRENT_FINAL * np.where(first, 1 - np.exp(-since_first / CURRENT_TAU),
                                      1 - np.exp(-since / CURRENT_TAU))
    vwell = WELL_FINAL * np.where(first, 1 - np.exp(-since_first / WELL_TAU), 1 - np.exp(-since / WELL_TAU))
    ivdd = np.where(time > SECOND_FALL, SUPPLY_CURRENT, 1e-9)
    return {"time": time, "v(pd)": pd, "v(ready)": ready, "v(vdd)": np.full_like(time, VDD),
            "vwell": vwell, "isense": isense, "ivdd": ivdd}


def write(folder, table, names=("time", *COLUMNS)):
    return write_table(folder / "interrupt.txt", table, names)


def measured(folder, **changes):
    return interrupt_figures(read_wrdata(write(folder, waveforms(**changes)), COLUMNS, scale="time", stop=RUN_TIME))


def post(folder):
    return run_post("interrupt_post.py", folder)


# KNOWN ANSWERS
def test_settling_and_ready_count_from_the_second_fall(tmp_path):
    found = measured(tmp_path)
    settle = CURRENT_TAU * math.log(50)
    assert found["settle_us"] == pytest.approx(settle * 1e6, abs=2e-3)
    assert found["well_settle_us"] == pytest.approx(WELL_TAU * math.log(42) * 1e6, abs=2e-3)
    assert found["t_ready_us"] == pytest.approx(3.6, abs=1e-3)
    assert found["ready_margin_ns"] == pytest.approx((3.6e-6 - settle) * 1e9, abs=2)
    assert found["vwell_v"] == pytest.approx(WELL_FINAL, abs=1e-5)
    assert found["p_active_mw"] == pytest.approx(VDD * SUPPLY_CURRENT * 1e3, rel=1e-6)
    assert found["ready_max_v"] == pytest.approx(0, abs=1e-12)


def test_early_ready_gives_a_negative_margin(tmp_path):
    found = measured(tmp_path, ready_after=1.5e-6)
    assert found["ready_margin_ns"] == pytest.approx((1.5e-6 - CURRENT_TAU * math.log(50)) * 1e9, abs=2)


@pytest.mark.parametrize("start, level", [(0.6e-6, 0.3), (1.6e-6, 0.7), (2.0e-6, 1.1)])
def test_ready_pulse_before_the_second_fall_is_read(tmp_path, start, level):
    found = measured(tmp_path, ready_pulse=(start, 20e-9, level))
    assert found["ready_max_v"] == pytest.approx(level, abs=1e-9)


def test_ready_pulse_before_the_first_fall_is_not_read(tmp_path):
    found = measured(tmp_path, ready_pulse=(0.05e-6, 20e-9, 0.8))
    assert found["ready_max_v"] == pytest.approx(0, abs=1e-12)


# BROKEN INPUT
@pytest.mark.parametrize("spoil, words", [
    (lambda table: table.update({"v(pd)": np.full_like(table["time"], VDD)}), "falls 0 times"),
    (lambda table: table.update({"v(pd)": VDD - step(table["time"], FIRST_FALL, 0, VDD)}), "falls 1 times and rises 0 times"),
    (lambda table: table.update({"v(pd)": table["v(pd)"] + step(table["time"], 7e-6, 0, VDD)}), "rises 2 times"),
    (lambda table: table.update({"v(pd)": VDD - table["v(pd)"]}), "falls 1 times and rises 2 times"),
    (lambda table: table.update({"v(ready)": np.zeros_like(table["time"])}), "READY never rises"),
    (lambda table: table.update({"isense": np.full_like(table["time"], CURRENT_FINAL)}), "nothing woke"),
])
def test_broken_interrupt_fails(tmp_path, spoil, words):
    table = waveforms()
    spoil(table)
    with pytest.raises(MeasureError, match=words):
        interrupt_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time", stop=RUN_TIME))


# POST SCRIPT
def test_interrupt_post_prints_known_figures(tmp_path):
    write(tmp_path, waveforms())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    assert found["settle_us"] == pytest.approx(CURRENT_TAU * math.log(50) * 1e6, abs=2e-3)
    assert found["ready_max_v"] == pytest.approx(0, abs=1e-9)


def test_interrupt_post_fails_on_a_run_stopped_short(tmp_path):
    write(tmp_path, waveforms(stop=6e-6))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "did not finish" in result.stderr


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:-40]),
    lambda path: path.write_text(path.read_text().replace("e-0", "e-O", 1)),
    lambda path: path.write_text(path.read_text().replace("vwell", "vbody")),
])
def test_interrupt_post_fails_on_bad_input(tmp_path, spoil):
    spoil(write(tmp_path, waveforms()))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
