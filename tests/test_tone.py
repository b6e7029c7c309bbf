import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.spice import read_wrdata
from measure.tone import fit_tone, gain_figures

ROOT = Path(__file__).parents[1]
FREQUENCY = 1.4e9
PERIOD = 1 / FREQUENCY
VDD = 1.1
SOURCE = 0.01  # V, open-circuit amplitude
OUTPUT = 0.0126  # V
COLUMNS = ["v(src)", "v(rfout)", "v(ready)"]


def uneven_time(start, stop, step, seed=3):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.3, 1.0, int((stop - start) / (0.3 * step)) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def waveforms(cycles_after_ready=150, step=PERIOD / 20):
    ready_at = 50e-9
    time = uneven_time(0, ready_at + cycles_after_ready * PERIOD, step)
    omega = 2 * math.pi * FREQUENCY
    on = time > ready_at
    grow = np.clip((time - ready_at) / (30 * PERIOD), 0, 1)

    # The output grows over 30 cycles, then holds a second harmonic and an offset that the fit must reject.
    source = np.where(on, SOURCE * np.cos(omega * time + 0.3), 0)
    output = np.where(on, grow * OUTPUT * np.cos(omega * time - 2.1) + 1e-3 * np.cos(2 * omega * time), 0) + 0.4
    ready = VDD * np.clip((time - ready_at + 0.5e-9) / 1e-9, 0, 1)
    return {"time": time, "v(src)": source, "v(rfout)": output, "v(ready)": ready}


def write(folder, table):
    path = folder / "main.txt"
    names = ["time", *COLUMNS]
    np.savetxt(path, np.column_stack([table[name] for name in names]), fmt="%.9e", header=" ".join(names),
               comments="")
    return path


def post(folder, vdd=VDD):
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder)}
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "main_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# FIT
@pytest.mark.parametrize("amplitude, phase", [(0.0123, 0.7), (2.5, -1.2), (1e-4, 3.0)])
def test_fit_finds_amplitude_and_phase(amplitude, phase):
    time = uneven_time(1e-6, 1e-6 + 40 * PERIOD, PERIOD / 15)
    signal = amplitude * np.cos(2 * math.pi * FREQUENCY * time + phase) + 0.37
    found_amplitude, found_phase = fit_tone(time, signal, FREQUENCY)
    assert found_amplitude == pytest.approx(amplitude, rel=1e-6)
    assert found_phase == pytest.approx(phase, abs=1e-6)


def test_fit_of_a_sine_has_phase_minus_a_quarter_turn():
    time = uneven_time(0, 10 * PERIOD, PERIOD / 15)
    amplitude, phase = fit_tone(time, np.sin(2 * math.pi * FREQUENCY * time), FREQUENCY)
    assert amplitude == pytest.approx(1, rel=1e-9)
    assert phase == pytest.approx(-math.pi / 2, abs=1e-9)


# GAIN
def test_known_gain(tmp_path):
    table = read_wrdata(write(tmp_path, waveforms()), COLUMNS, scale="time")
    found = gain_figures(table, FREQUENCY, VDD)
    assert found["gain_db"] == pytest.approx(20 * math.log10(2 * OUTPUT / SOURCE), abs=1e-4)
    assert found["gain_db"] == pytest.approx(8.03, abs=0.01)


@pytest.mark.parametrize("change, words", [
    (dict(cycles_after_ready=90), "fewer than 100"),
    (dict(step=PERIOD / 3), "time step"),
])
def test_short_or_coarse_run_fails(tmp_path, change, words):
    table = read_wrdata(write(tmp_path, waveforms(**change)), COLUMNS, scale="time")
    with pytest.raises(MeasureError, match=words):
        gain_figures(table, FREQUENCY, VDD)


@pytest.mark.parametrize("spoil, words", [
    (lambda table: table.update({"v(ready)": np.zeros_like(table["time"])}), "READY never rises"),
    (lambda table: table.update({"v(src)": np.zeros_like(table["time"])}), "no tone"),
])
def test_missing_signal_fails(tmp_path, spoil, words):
    table = waveforms()
    spoil(table)
    with pytest.raises(MeasureError, match=words):
        gain_figures(read_wrdata(write(tmp_path, table), COLUMNS, scale="time"), FREQUENCY, VDD)


# POST SCRIPT
def test_main_post_prints_the_gain(tmp_path):
    write(tmp_path, waveforms())
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split("=")
    assert name.strip() == "gain_db"
    assert float(value) == pytest.approx(20 * math.log10(2 * OUTPUT / SOURCE), abs=1e-4)


def test_main_post_without_supply_fails(tmp_path):
    write(tmp_path, waveforms())
    result = post(tmp_path, vdd=None)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:-25]),
    lambda path: path.write_text(path.read_text().replace("v(rfout)", "v(out)")),
    lambda path: path.write_text(path.read_text().replace("\n", "\n1.0 2.0\n", 1)),
])
def test_main_post_fails_on_bad_input(tmp_path, spoil):
    spoil(write(tmp_path, waveforms()))
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
