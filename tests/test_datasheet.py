import importlib.util
import itertools
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

from measure import MeasureError
from measure.datasheet import at_point, corner_range, noise_figure_sweep, run_figures
from measure.noise import BOLTZMANN
from measure.wakeup import COLUMNS
from tables import run_post, write_table
from test_wakeup import waveforms

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
LOADER = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(datasheet)

FREQUENCY = 1.4e9
BAND = np.linspace(0.8e9, 2.0e9, 25)
KT0 = 4 * BOLTZMANN * 290 * 50
CORNERS = {"tt": 3.0, "ss_cold": 1.0, "ss_hot": 5.0, "ff_cold": 2.0, "ff_hot": 4.0}


def inoise_for(nf_db):
    return np.sqrt((10 ** (np.asarray(nf_db) / 10) - 1) * KT0)


def write_noise(path, frequency, nf_db):
    table = {"frequency": frequency, "inoise_spectrum": inoise_for(nf_db)}
    return write_table(path, table, ["frequency", "inoise_spectrum"])


def band_figures(frequency):
    # lowest at 1.4 GHz and unequal on either side, so a neighbour read in its place shows
    return 2.0 + 3 * (frequency / 1e9 - 1.4) ** 2 + 0.5 * (frequency / 1e9 - 1.4)


# NOISE FIGURE SWEEP
def test_noise_figure_sweep_known_answer(tmp_path):
    expected = band_figures(BAND)
    frequency, nf_db = noise_figure_sweep(write_noise(tmp_path / "noise.txt", BAND, expected), 0.8e9, 2.0e9)
    assert frequency == pytest.approx(BAND)
    assert nf_db == pytest.approx(expected, abs=1e-9)
    assert at_point(frequency, nf_db, FREQUENCY) == pytest.approx(2.0, abs=1e-9)
    assert at_point(frequency, nf_db, 1.45e9) == pytest.approx(2.0 + 0.0075 + 0.025, abs=1e-9)


def test_source_noise_alone_reads_3_db(tmp_path):
    path = write_table(tmp_path / "noise.txt", {"frequency": BAND, "inoise_spectrum": np.full(25, math.sqrt(KT0))},
                       ["frequency", "inoise_spectrum"])
    _, nf_db = noise_figure_sweep(path, 0.8e9, 2.0e9)
    assert nf_db == pytest.approx(np.full(25, 10 * math.log10(2)), abs=1e-9)


def test_sweep_without_the_point_fails(tmp_path):
    frequency = np.linspace(0.8e9, 2.0e9, 6)
    swept = noise_figure_sweep(write_noise(tmp_path / "noise.txt", frequency, band_figures(frequency)), 0.8e9, 2.0e9)
    with pytest.raises(MeasureError, match="no point at 1.4 GHz"):
        at_point(*swept, FREQUENCY)


@pytest.mark.parametrize("frequency, words", [
    (np.linspace(0.9e9, 2.0e9, 23), "spans 0.9 to 2 GHz"),
    (np.linspace(0.8e9, 1.7e9, 19), "spans 0.8 to 1.7 GHz"),
    (np.array([1.4e9]), "spans 1.4 to 1.4 GHz"),
])
def test_sweep_short_of_the_band_fails(tmp_path, frequency, words):
    with pytest.raises(MeasureError, match=words):
        noise_figure_sweep(write_noise(tmp_path / "noise.txt", frequency, band_figures(frequency)), 0.8e9, 2.0e9)


def test_single_point_sweep_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", np.array([1.4e9]), [2.5])
    with pytest.raises(MeasureError, match="no sweep"):
        noise_figure_sweep(path, 1.4e9, 1.4e9)


def test_garbled_or_unphysical_sweep_fails(tmp_path):
    path = write_noise(tmp_path / "noise.txt", BAND, band_figures(BAND))
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:]))
    with pytest.raises(MeasureError, match="not a finite number"):
        noise_figure_sweep(path, 0.8e9, 2.0e9)
    write_table(path, {"frequency": BAND, "inoise_spectrum": np.zeros(25)}, ["frequency", "inoise_spectrum"])
    with pytest.raises(MeasureError, match="not a positive number"):
        noise_figure_sweep(path, 0.8e9, 2.0e9)
    with pytest.raises(MeasureError, match="missing"):
        noise_figure_sweep(tmp_path / "none.txt", 0.8e9, 2.0e9)


# RF POST SCRIPT ON A SWEEP
@pytest.fixture(scope="module")
def vccs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vccs")
    subprocess.run(["ngspice", "-b", str(CASES / "vccs.sp")], cwd=folder, check=True, capture_output=True)
    return folder


def test_rf_post_reads_the_sweep_at_1_4_ghz(vccs, tmp_path):
    (tmp_path / "rf.s2p").write_text((vccs / "rf.s2p").read_text())
    write_noise(tmp_path / "noise.txt", BAND, band_figures(BAND))
    result = run_post("rf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "nf_db = 2\n" in result.stdout


def test_rf_post_without_the_1_4_ghz_point_fails(vccs, tmp_path):
    (tmp_path / "rf.s2p").write_text((vccs / "rf.s2p").read_text())
    frequency = np.linspace(0.8e9, 2.0e9, 6)
    write_noise(tmp_path / "noise.txt", frequency, band_figures(frequency))
    result = run_post("rf_post.py", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "no single point at 1.4 GHz" in result.stderr


# CORNERS
@pytest.mark.parametrize("order", list(itertools.permutations(CORNERS))[::17])
def test_corner_range_takes_extremes_in_any_order(order):
    values = {corner: CORNERS[corner] for corner in order}
    assert corner_range(values, "tt") == (("ss_cold", 1.0), 3.0, ("ss_hot", 5.0))
    negative = {corner: -value for corner, value in values.items()}
    assert corner_range(negative, "tt") == (("ss_hot", -5.0), -3.0, ("ss_cold", -1.0))


def test_corner_range_without_typical_fails():
    with pytest.raises(MeasureError, match="typical"):
        corner_range({"ss_cold": 1.0, "ff_hot": 2.0}, "tt")


def test_run_figures_reads_deck_and_post_lines(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 100\ni_sleep_ua = 5.4549030000e-03\n")
    (tmp_path / "post.log").write_text("s21_db = 17.6589\nnf_db = 2.52286\n")
    assert run_figures(tmp_path, ["s21_db", "i_sleep_ua"]) == {"s21_db": 17.6589, "i_sleep_ua": 5.454903e-3}
    with pytest.raises(MeasureError, match="no figure k_min"):
        run_figures(tmp_path, ["s21_db", "k_min"])
    with pytest.raises(MeasureError, match="missing"):
        run_figures(tmp_path / "tt", ["s21_db"])


# DOCUMENT PIECES
def test_block_is_replaced_between_its_markers_only():
    text = "head\n.. datasheet timing: begin\n\nold\n\n.. datasheet timing: end\ntail\n"
    assert datasheet.replace_block(text, "timing", "new") == ("head\n.. datasheet timing: begin\n\nnew\n\n"
                                                             ".. datasheet timing: end\ntail\n")
    for broken in [text.replace("timing: end", "timing: stop"), text + ".. datasheet timing: begin\n",
                   "head\n.. datasheet timing: end\n.. datasheet timing: begin\n"]:
        with pytest.raises(MeasureError, match="markers for timing"):
            datasheet.replace_block(broken, "timing", "new")


def test_simple_table_layout():
    table = datasheet.simple_table(["A", "Long name"], [["x", "1"], ["yy", ""]])
    assert table == "==  =========\nA   Long name\n==  =========\nx   1\nyy\n==  ========="
    with pytest.raises(MeasureError, match="empty first cell"):
        datasheet.simple_table(["A", "B"], [["", "1"]])


NOISE = datasheet.Quantity("rf", "nf_db", "Noise figure", "", "dB", ".2f")
POWER = datasheet.Quantity("wakeup", "p_active_mw", "Active power", "", "mW", ".3f")
SLEEP = datasheet.Quantity("sleep", "i_sleep_ua", "Sleep current", "", "nA", ".3g", 1e3)
ROWS = [
    {"name": "noise_figure", "figure": "rf.nf_db", "max": 5.5},
    {"name": "noise_figure_typical", "figure": "rf.nf_db", "max": 4, "corners": ["tt"], "stretch": True},
    {"name": "function_typical", "figure": "main.gain_db", "min": 8, "corners": ["tt"]},
    {"name": "function", "figure": "main.gain_db", "min": 8},
    {"name": "active_power", "figure": "wakeup.p_active_mw", "max": 1.0, "corners": ["tt"]},
    {"name": "active_power_mismatch", "figure": "wakeup.p_active_mw", "max": 1.0, "samples": 20},
    {"name": "sleep_current", "figure": "sleep.i_sleep_ua", "max": 1.0, "corners": ["ff_hot"]},
]


def test_limits_name_their_corners_once():
    gain = datasheet.Quantity("main", "gain_db", "Gain", "", "dB", ".2f")
    assert datasheet.limits(NOISE, ROWS) == "at most 5.5, at most 4 at tt (stretch)"
    assert datasheet.limits(gain, ROWS) == "at least 8"
    assert datasheet.limits(POWER, ROWS) == "at most 1 at tt"
    assert datasheet.limits(POWER, ROWS, sampled=True) == "at most 1"
    assert datasheet.limits(SLEEP, ROWS) == "at most 1000 at ff_hot"


@pytest.mark.parametrize("order", [["tt", "ff_cold", "ff_hot"], ["ff_hot", "ff_cold", "tt"]])
def test_figures_outside_a_row_s_corners_are_named_when_they_miss(order):
    power = {"tt": 0.75, "ff_cold": 0.93, "ff_hot": 1.207}
    notes = datasheet.outside_notes(POWER, ROWS, {corner: power[corner] for corner in order})
    assert notes == ["Active power is stated at tt only, and elsewhere it is above 1 mW at ff_hot (1.207 mW)."]
    assert datasheet.outside_notes(POWER, ROWS, {"tt": 1.2, "ff_hot": 0.9}) == []
    assert datasheet.outside_notes(SLEEP, ROWS, {"tt": 0.0055, "ff_hot": 0.0807}) == []


def test_sources_name_blocks_in_a_fixed_order():
    assert datasheet.source_text("iref schematic, core extracted, coil schematic, sequencer generated") == (
        "extracted core, schematic reference, generated sequencer")
    assert datasheet.source_text("sequencer generated") == "generated sequencer"
    assert datasheet.source_text("no block") == "no block"


# WHOLE SCRIPT ON A MADE-UP RUN
FIGURES = {
    "rf": {"s21_db": 15, "s11_db": -12, "s22_db": -5, "s12_db": -40, "nf_db": 2.5, "k_min": 1.5, "mu_min": 1.1},
    "main": {"gain_db": 16},
    "wakeup": {"settle_us": 2.5, "current_settle_us": 2.5, "well_settle_us": 1.3, "t_ready_us": 3.75,
               "ready_margin_ns": 1300, "vwell_v": 0.38, "p_active_mw": 0.75},
    "sleep": {"i_sleep_ua": 0.01, "ready_max_v": 1e-5},
    "bodybias": {"i_block_ua": 2.0, "vwell_v": 0.38},
    "startup": {"iref_min_ua": 70},
    "interrupt": {"ready_max_v": 1e-3, "settle_us": 2.5},
    "model": {"s21_db": 15.2, "s21_error_db": 0.2, "iip3_dbm": -10},
    "flow": {"route_violations": 0, "setup_slack_ns": 3.7, "hold_slack_ns": 0.3},
}
MISMATCH = {"s21_mismatch": [17.1, 16.9, 17.4], "active_power_mismatch": [0.8, 0.7, 0.75],
            "well_bias_limit_mismatch": [0.381, 0.383, 0.382], "sequencer_steps_mismatch": [0.013, 0.017, 0.012]}
MARKERS = ["characteristics", "timing", "model", "flow", "mismatch", "area", "sparameters", "noise_figure", "stability", "wakeup"]


def corner_value(value, corner):
    # figures spread by corner so that ss_cold is lowest and ss_hot highest, whatever their sign
    return value * (1 + 0.01 * (CORNERS[corner] - 3) * math.copysign(1, value))


@pytest.fixture
def made_up_run(vccs, tmp_path):
    run = tmp_path / "run"
    for bench, figures in FIGURES.items():
        for corner in CORNERS:
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            printed = "".join(f"{name} = {corner_value(value, corner):.6g}\n" for name, value in figures.items())
            if bench in ("model", "flow"):
                (folder / "command.log").write_text(printed)
                continue
            (folder / "run.log").write_text("No. of Data Rows : 100\n")
            (folder / "post.log").write_text(printed)
            if bench == "rf":
                (folder / "rf.s2p").write_text((vccs / "rf.s2p").read_text())
                write_noise(folder / "noise.txt", BAND, band_figures(BAND) + CORNERS[corner] / 10)
            if bench == "wakeup":
                write_table(folder / "wakeup.txt", waveforms(), ["time", *COLUMNS])
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},tt sample {index},{value},,schematic" for row, values in MISMATCH.items()
              for index, value in enumerate(values, 1)]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    library = gdstk.Library()
    library.new_cell("flat").add(gdstk.rectangle((2.3, 2.3), (101.0, 104.3)))
    (run / "cells" / "cueban_core").mkdir(parents=True)
    library.write_gds(str(run / "cells" / "cueban_core" / "flat.gds"))

    doc = tmp_path / "doc" / "datasheet.rst"
    doc.parent.mkdir()
    doc.write_text("Datasheet\n=========\n\n" + "".join(f".. datasheet {name}: begin\n\n.. datasheet {name}: end\n\n"
                                                         for name in MARKERS))
    return run, doc


def generate(run, doc, *extra):
    environment = os.environ | {"PYTHONPATH": str(ROOT), "MPLBACKEND": "Agg"}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), str(run), "--doc", str(doc),
                           *extra], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_script_writes_every_table_and_plot(made_up_run):
    run, doc = made_up_run
    result = generate(run, doc)
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    for name in ["sparameters", "noise_figure", "stability", "wakeup"]:
        assert 5e3 < (doc.parent / f"{name}.png").stat().st_size < 2e5
        assert f".. figure:: {name}.png" in text
    rows = {}
    for line in text.splitlines():
        rows.setdefault(line.split("  ")[0], []).append(line)
    characteristics, mismatch = rows["S21"]
    assert "14.70 (ss_cold)" in characteristics and "15.30 (ss_hot)" in characteristics
    assert "-12.24 (ss_cold)" in rows["S11"][0] and "-11.76 (ss_hot)" in rows["S11"][0]
    assert "2.45 (ss_cold)" in rows["Settling after PD falls"][0]
    assert "at most 1 at tt" in rows["Active power"][0]
    assert "extracted core, schematic reference, generated sequencer" in rows["Active power"][0]
    assert mismatch.split()[1:4] == ["3", "16.90", "17.40"]
    assert "98.7 um wide and 102.0 um high" in text.replace("\n", " ")
    assert " ".join(text.split()).count("``signoff run signoff/cueban.toml``") == len(MARKERS)


def test_script_fails_on_a_noise_sweep_without_1_4_ghz(made_up_run):
    run, doc = made_up_run
    before = doc.read_text()
    frequency = np.linspace(0.8e9, 2.0e9, 6)
    write_noise(run / "spec" / "rf" / "ff_hot" / "noise.txt", frequency, band_figures(frequency))
    result = generate(run, doc)
    assert result.returncode != 0 and "no point at 1.4 GHz" in result.stderr
    assert doc.read_text() == before


def test_script_fails_on_a_missing_corner(made_up_run):
    run, doc = made_up_run
    for path in sorted((run / "spec" / "sleep" / "ff_hot").iterdir()):
        path.unlink()
    (run / "spec" / "sleep" / "ff_hot").rmdir()
    result = generate(run, doc)
    assert result.returncode != 0 and "sleep did not run at ff_hot" in result.stderr


def test_script_names_a_bench_taken_from_another_run(made_up_run, tmp_path):
    run, doc = made_up_run
    other = tmp_path / "other"
    (other / "spec").mkdir(parents=True)
    (other / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    (run / "spec" / "rf").rename(other / "spec" / "rf")
    result = generate(run, doc, "--bench-run", f"rf={other}")
    assert result.returncode == 0, result.stderr
    assert f"The rf testbench's figures come from the ``signoff sim`` run of rf in ``{other}``" in (
        doc.read_text().replace("\n", " "))


def write_crossings(folder, benches):
    for bench in benches:
        for index, name in enumerate(datasheet.CROSSINGS):
            run = folder / f"{bench}.{name}"
            run.mkdir(parents=True)
            # the last crossing lies beyond every corner, on the high side
            spread = 1.5 if index == len(datasheet.CROSSINGS) - 1 else 1.0
            line = ", ".join(f"{figure}={value * spread:.6g}" for figure, value in FIGURES[bench].items())
            (run / "sim.log").write_text(f"{bench} {name}: {line}\nNot a sign-off.\n")


def test_script_takes_in_the_crossings(made_up_run, tmp_path):
    run, doc = made_up_run
    write_crossings(tmp_path / "crossings", ["rf", "wakeup", "sleep", "startup", "bodybias"])
    result = generate(run, doc, "--crossings", str(tmp_path / "crossings"))
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    last = list(datasheet.CROSSINGS)[-1]
    s21 = next(line for line in text.splitlines() if line.startswith("S21 "))
    assert "14.70 (ss_cold)" in s21 and f"22.50 ({last})" in s21
    gain = next(line for line in text.splitlines() if line.startswith("Gain in transient"))
    assert "16.32 (ss_hot)" in gain
    assert f"above 1 mW at {last} (1.1250 mW)" in " ".join(text.split())
    assert "for the bodybias, rf, sleep, startup and wakeup testbenches" in " ".join(text.split())


def test_script_fails_on_a_missing_crossing(made_up_run, tmp_path):
    run, doc = made_up_run
    write_crossings(tmp_path / "crossings", ["rf", "wakeup"])
    first = list(datasheet.CROSSINGS)[0]
    (tmp_path / "crossings" / f"wakeup.{first}" / "sim.log").unlink()
    (tmp_path / "crossings" / f"wakeup.{first}").rmdir()
    result = generate(run, doc, "--crossings", str(tmp_path / "crossings"))
    assert result.returncode != 0 and f"wakeup at some crossings but not at {first}" in result.stderr
    (tmp_path / "crossings" / f"wakeup.{first}").mkdir()
    (tmp_path / "crossings" / f"wakeup.{first}" / "sim.log").write_text(f"wakeup {first}: settle_us=2.5\n")
    result = generate(run, doc, "--crossings", str(tmp_path / "crossings"))
    assert result.returncode != 0 and f"wakeup printed no p_active_mw at {first}" in result.stderr
