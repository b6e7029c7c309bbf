import math

import numpy as np
import pytest

from measure import MeasureError
from measure.settling import crossings, settling_time, window_mean
from measure.spice import read_wrdata
from measure.wakeup import COLUMNS, RUN_TIME, wakeup_figures
from tables import run_post, write_table

VDD = 1.1
EDGE = 1e-9
PD_FALL = 0.126e-6 + EDGE / 2  # 50% point of the PD edge
CURRENT_TAU = 0.45e-6
CURRENT_FINAL = 0.065
WELL_FINAL = 0.42
SUPPLY_CURRENT = 0.6e-3


def step(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0, 1)


def waveforms(ready_after=3.6e-6, well_delay=0.5e-6, well_tau=0.2e-6, glitch_at=None, stop=RUN_TIME):
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, 30000))))
    since = np.clip(time - PD_FALL, 0, None)
    since_well = np.clip(time - PD_FALL - well_delay, 0, None)

    # PD rises once before it falls, and READY falls at reset before it rises, so a wrong edge shows.
    pd = step(time, 0.02e-6, 0, VDD) - step(time, 0.126e-6, 0, VDD)
    ready = VDD - step(time, 0.05e-6, 0, VDD) + step(time, PD_FALL - EDGE / 2 + ready_after, 0, VDD)
    isense = CURRENT_FINAL * (1 - np.exp(-since / CURRENT_TAU))
    if glitch_at is not None:
        isense *= 1 - 0.1 * (step(time, glitch_at, 0, 1) - step(time, glitch_at + 0.2e-6, 0, 1))
    vwell = WELL_FINAL * (1 - np.exp(-since_well / well_tau))
    ivdd = np.where(time > PD_FALL, SUPPLY_CURRENT, 1e-9)
    return {"time": time, "v(pd)": pd, "v(ready)": ready, "v(vdd)": np.full_like(time, VDD),
            "vwell": vwell, "isense": isense, "ivdd": ivdd}


def write(folder, table, names=("time", *COLUMNS)):
    return write_table(folder / "wakeup.txt", table, names)


def measured(folder, **changes):
    return wakeup_figures(read_wrdata(write(folder, waveforms(**changes)), COLUMNS, scale="time", stop=RUN_TIME))


def post(folder):
    return run_post("wakeup_post.py", folder)


# BUILDING BLOCKS
def test_crossings_interpolate_and_keep_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, signal, 0.25, rising=True) == pytest.approx([0.25])
    assert crossings(time, signal, 0.25, rising=False) == pytest.approx([2.75])


def test_window_mean_weights_by_time():
    time = np.array([0.0, 1.0, 1.1, 2.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0])
    assert window_mean(time, signal, 1.0) == pytest.approx((0.05 + 0.9) / 1.0)
    with pytest.raises(MeasureError):
        window_mean(time, signal, 3.0)


def test_exponential_settles_in_tau_ln_50():
    time = np.linspace(0, 20, 200001)
    signal = 1 - np.exp(-time)
    assert settling_time(time, signal, 0.0, 1.0, 0.02) == pytest.approx(math.log(50), abs=1e-6)
    assert settling_time(time, 2 - signal, 0.0, 1.0, 0.02) == pytest.approx(math.log(50), abs=1e-6)


def test_signal_outside_its_band_at_the_end_fails():
    time = np.linspace(0, 1, 101)
    with pytest.raises(MeasureError, match="still outside"):
        settling_time(time, time, 0.0, 0.5, 0.01)


# WAKE-UP FIGURES
def test_known_wakeup(tmp_path):
    found = measured(tmp_path)
    settle = CURRENT_TAU * math.log(50)
    assert found["current_settle_us"] == pytest.approx(settle * 1e6, abs=2e-3)
    assert found["well_settle_us"] == pytest.approx((0.5e-6 + 0.2e-6 * math.log(42)) * 1e6, abs=2e-3)
    assert found["settle_us"] == pytest.approx(settle * 1e6, abs=2e-3)
    assert found["t_ready_us"] == pytest.approx(3.6, abs=1e-3)
    assert found["ready_margin_ns"] == pytest.approx((3.6e-6 - settle) * 1e9, abs=2)
    assert found["vwell_v"] == pytest.approx(WELL_FINAL, abs=1e-5)
    assert found["p_active_mw"] == pytest.approx(VDD * SUPPLY_CURRENT * 1e3, rel=1e-6)


def test_slow_well_sets_the_settling(tmp_path):
    found = measured(tmp_path, well_delay=1e-6, well_tau=0.35e-6)
    assert found["settle_us"] == pytest.approx(1 + 0.35 * math.log(42), abs=2e-3)


def test_late_glitch_sets_the_settling(tmp_path):
    found = measured(tmp_path, glitch_at=4e-6)
    # the glitch's trailing edge returns within 2% at 0.809 of its 1 ns fall
    expected = 4e-6 + 0.2e-6 + 0.809e-9 - PD_FALL
    assert found["settle_us"] == pytest.approx(expected * 1e6, abs=2e-3)


def test_early_ready_gives_a_negative_margin(tmp_path):
    found = measured(tmp_path, ready_after=1.4e-6)
    assert found["ready_margin_ns"] == pytest.approx((1.4e-6 - CURRENT_TAU * math.log(50)) * 1e9, abs=2)
    assert found["ready_margin_ns"] < -300


@pytest.mark.parametrize("spoil, words", [
    (lambda table: table.update({"v(ready)": np.zeros_like(table["time"])}), "READY never rises"),
    (lambda table: table.update({"v(pd)": np.full_like(table["time"], VDD)}), "PD never falls"),
    (lambda table: table.update({"v(pd)": table["v(pd)"] + step(table["time"], 5e-6, 0, VDD)}), "PD rises again"),
    (lambda table: table.update({"ivdd": -table["ivdd"]}), "positive"),
    (lambda table: table.update({"isense": np.full_like(table["time"], CURRENT_FINAL)}), "nothing woke"),
    (lambda table: table.update({"isense": np.zeros_like(table["time"])}), "zero"),
])
def test_broken_wakeup_fails(tmp_path, spoil, words):
    table = waveforms()
    spoil(table)
    with pytest.raises(MeasureError, match=words):
        wakeup_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time", stop=RUN_TIME))


# POST SCRIPT
def test_wakeup_post_prints_known_figures(tmp_path):
    write(tmp_path, waveforms())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = {name.strip(): float(value) for name, value in (line.split("=") for line in result.stdout.splitlines())}
    assert set(found) >= {"settle_us", "ready_margin_ns", "vwell_v", "p_active_mw", "t_ready_us"}
    assert found["settle_us"] == pytest.approx(CURRENT_TAU * math.log(50) * 1e6, abs=2e-3)


def test_wakeup_post_fails_on_a_run_stopped_short(tmp_path):
    write(tmp_path, waveforms(stop=5e-6))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "did not finish" in result.stderr


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:-40]),
    lambda path: path.write_text(path.read_text().replace("e-0", "e-O", 1)),
    lambda path: path.write_text(path.read_text().replace("isense", "idrain")),
])
def test_wakeup_post_fails_on_bad_input(tmp_path, spoil):
    spoil(write(tmp_path, waveforms()))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
