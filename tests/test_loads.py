import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.loads import edge_capacitance, largest

ROOT = Path(__file__).parents[1]
LOADER = importlib.util.spec_from_file_location("sequencer_loads", ROOT / "scripts" / "sequencer_loads.py")
sequencer_loads = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(sequencer_loads)

VDD = 1.1
RISE = 10e-9
FALL = 120e-9
RAMP = 1e-9
WINDOW = 100e-9
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NETS = ["ref_en", "bias_en", "gain_sel", "power_sel"]


def pin_current(capacitance, leak=0.0):
    # current into a linear capacitor driven by the deck's ramps, with an optional resistive path to ground
    time = np.unique(np.concatenate([np.linspace(0, 225e-9, 4501), [RISE, RISE + RAMP, FALL, FALL + RAMP]]))
    voltage = VDD * (np.clip((time - RISE) / RAMP, 0, 1) - np.clip((time - FALL) / RAMP, 0, 1))
    slope = VDD / RAMP * (((time >= RISE) & (time < RISE + RAMP)).astype(float)
                          - ((time >= FALL) & (time < FALL + RAMP)).astype(float))
    return time, capacitance * slope + leak * voltage


# KNOWN ANSWERS
@pytest.mark.parametrize("start, rising", [(RISE, True), (FALL, False)])
def test_linear_capacitor_reads_its_value(start, rising):
    time, current = pin_current(160e-15)
    found = edge_capacitance(time, current, VDD, start, WINDOW, rising)
    assert found == pytest.approx(160e-15, rel=0.02)


def test_swing_is_taken_from_the_supply():
    time, current = pin_current(160e-15)
    assert edge_capacitance(time, current, VDD / 2, RISE, WINDOW, True) == pytest.approx(320e-15, rel=0.02)


@pytest.mark.parametrize("order", [["rise", "fall"], ["fall", "rise"]])
def test_largest_is_the_same_in_either_order(order):
    values = {"rise": 3.1, "fall": 3.4}
    assert largest([(name, values[name]) for name in order]) == 3.4


# BROKEN INPUT
def test_current_of_the_wrong_sign_fails():
    time, current = pin_current(160e-15)
    with pytest.raises(MeasureError, match="wrong sign"):
        edge_capacitance(time, -current, VDD, RISE, WINDOW, True)


def test_pin_that_does_not_move_fails():
    time, current = pin_current(0.0)
    with pytest.raises(MeasureError, match="does not move"):
        edge_capacitance(time, current, VDD, RISE, WINDOW, True)


def test_resistive_pin_fails():
    time, current = pin_current(160e-15, leak=1 / 1e6)
    with pytest.raises(MeasureError, match="still moving"):
        edge_capacitance(time, current, VDD, RISE, WINDOW, True)


def test_window_past_the_run_fails():
    time, current = pin_current(160e-15)
    with pytest.raises(MeasureError, match="does not hold"):
        edge_capacitance(time, current, VDD, FALL, 2 * WINDOW, False)


def test_no_swing_fails():
    time, current = pin_current(160e-15)
    with pytest.raises(MeasureError, match="not positive"):
        edge_capacitance(time, current, 0.0, RISE, WINDOW, True)


# BENCH DEVICES
def test_every_bench_device_has_junctions():
    lines = [line for text in sequencer_loads.BENCH_DEVICES.values() for line in text.splitlines()
             if line.startswith("X")]
    assert lines
    for line in lines:
        assert all(f" {key}=" in line for key in ("as", "ad", "ps", "pd")), line


def device_sizes(line):
    # the model and its parameters, without the nodes and the comment
    return line.split(";")[0].split()[5:]


@pytest.mark.parametrize("net", NETS)
def test_bench_devices_are_sized_as_in_the_block(net):
    # A bench device that drifts from the block it copies only moves the wiring capacitor beside it, which no
    # figure shows.
    block = (ROOT / "ip" / f"{sequencer_loads.BLOCKS[net]}.sp").read_text().splitlines()
    drawn = {line.split()[0]: device_sizes(line) for line in block if line.startswith("X")}
    for line in sequencer_loads.BENCH_DEVICES[net].splitlines():
        if line.startswith("X"):
            name = line.split()[0]
            assert name in drawn, f"{name} is not in {sequencer_loads.BLOCKS[net]}"
            assert device_sizes(line) == drawn[name], name


# GENERATED FILES
def made_up_run(folder, macro, bench, corners=CORNERS, sources=("cueban_core", "cueban_attenuator")):
    # macro and bench give, for each corner, each net's load in fF
    for corner in corners:
        path = folder / "spec" / "loads" / corner
        path.mkdir(parents=True)
        lines = [f"{net}_ff = {macro[corner][net]}" for net in NETS]
        lines += [f"{net}_bench_ff = {bench[corner][net]}" for net in NETS]
        (path / "command.log").write_text("\n".join(lines) + "\n")
    (folder / "netlists").mkdir()
    for cell in sources:
        (folder / "netlists" / f"{cell}.spice").write_text("")
    (folder / "netlists" / "cueban_iref.schematic.spice").write_text("")
    return folder


def write(folder, tmp_path):
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    sdc, spice = tmp_path / "loads.sdc", tmp_path / "loads.sp"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "sequencer_loads.py"), "write", str(folder),
                             "--sdc", str(sdc), "--spice", str(spice)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result, sdc, spice


def unequal_corners(base, spread):
    # every corner differs, so that only the largest can give the expected figure
    return {corner: {net: base[net] + spread * index for net in NETS} for index, corner in enumerate(CORNERS)}


MACRO = {"ref_en": 3.0, "bias_en": 6.0, "gain_sel": 3.5, "power_sel": 160.0}
BENCH = {"ref_en": 2.8, "bias_en": 2.0, "gain_sel": 1.5, "power_sel": 157.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_writer_takes_the_largest_over_the_corners(tmp_path, reverse):
    macro, bench = unequal_corners(MACRO, 2.0), unequal_corners(BENCH, 1.0)
    if reverse:
        macro = dict(zip(CORNERS, reversed(list(macro.values()))))
        bench = dict(zip(CORNERS, reversed(list(bench.values()))))
    result, sdc, spice = write(made_up_run(tmp_path / "run", macro, bench), tmp_path)
    assert result.returncode == 0, result.stderr

    loads = {port.lower(): float(value) for value, port in
             re.findall(r"^set_load (\S+) \[get_ports (\w+)\]$", sdc.read_text(), re.MULTILINE)}
    assert loads == pytest.approx({net: (MACRO[net] + 8.0) * 1e-3 for net in NETS} | {"ready": 0.05}, abs=1e-5)
    wires = {name: float(value) for name, value in
             re.findall(r"^C(\w+) \1 0 (\S+)f ", spice.read_text(), re.MULTILINE) if name in NETS}
    assert wires == pytest.approx({net: MACRO[net] - BENCH[net] + 4.0 for net in NETS}, abs=0.005)
    assert "Cready ready 0 50f" in spice.read_text()
    for path in (sdc, spice):
        assert path.read_text().splitlines()[0][2:].startswith("Generated by scripts/sequencer_loads.py")


def test_writer_names_the_extracted_and_schematic_blocks(tmp_path):
    result, _, spice = write(made_up_run(tmp_path / "run", unequal_corners(MACRO, 0), unequal_corners(BENCH, 0)),
                             tmp_path)
    assert result.returncode == 0, result.stderr
    text = spice.read_text()
    assert "the core (extracted) takes 6.00 fF" in text
    assert "the reference (schematic) takes 160.00 fF" in text


def test_writer_fails_on_a_missing_corner(tmp_path):
    run = made_up_run(tmp_path / "run", unequal_corners(MACRO, 1), unequal_corners(BENCH, 1), corners=CORNERS[:4])
    result, sdc, spice = write(run, tmp_path)
    assert result.returncode != 0 and "ff_hot" in result.stderr
    assert not sdc.exists() and not spice.exists()


def test_writer_fails_on_a_missing_figure(tmp_path):
    run = made_up_run(tmp_path / "run", unequal_corners(MACRO, 1), unequal_corners(BENCH, 1))
    log = run / "spec" / "loads" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("power_sel_bench_ff", "power_sel_bench"))
    result, sdc, _ = write(run, tmp_path)
    assert result.returncode != 0 and "power_sel_bench_ff" in result.stderr
    assert not sdc.exists()


def test_writer_fails_when_the_bench_devices_outweigh_the_macro(tmp_path):
    bench = unequal_corners(BENCH | {"gain_sel": 4.0}, 0)
    result, sdc, _ = write(made_up_run(tmp_path / "run", unequal_corners(MACRO, 0), bench), tmp_path)
    assert result.returncode != 0 and "gain_sel" in result.stderr
    assert not sdc.exists()


def test_writer_fails_without_a_netlist_of_a_block(tmp_path):
    run = made_up_run(tmp_path / "run", unequal_corners(MACRO, 0), unequal_corners(BENCH, 0),
                      sources=("cueban_core",))
    result, _, _ = write(run, tmp_path)
    assert result.returncode != 0 and "cueban_attenuator" in result.stderr
