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
from measure.datasheet import at_point, corner_range, noise_figure_sweep, run_figures, sequencer_latency
from measure.noise import BOLTZMANN
from measure.sequencer import COLUMNS as SEQUENCER_COLUMNS
from measure.spice import read_wrdata
from measure.wakeup import COLUMNS
from tables import run_post, write_table
from test_sequencer import BENCH_FALLS, BENCH_PINS, BENCH_STOP, BENCH_WAKE, DELAYS, PERIOD, RISE_FALLS, RISE_STOP, RISE_WAKE
from test_sequencer import waveforms as sequencer_waveforms
from test_sparams import LEAST, UNSTABLE, write_sweep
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
    assert datasheet.source_text("supply_filter schematic, sequencer generated, iref schematic") == (
        "schematic reference, schematic supply filter, generated sequencer")
    assert datasheet.source_text("no block") == "no block"


# SEQUENCER LATENCY
OUTPUTS = ["v(ref_en)", "v(bias_en)", "v(ready)", "v(gain_sel)", "v(power_sel)"]


def bench_latency(tmp_path, rise=False, **changes):
    # rise: a longer first wake-up than the bench's, in which READY rises again after the reload
    falls, stop, wake = (RISE_FALLS, RISE_STOP, RISE_WAKE) if rise else (BENCH_FALLS, BENCH_STOP, BENCH_WAKE)
    table = sequencer_waveforms(falls=falls, pins=BENCH_PINS, stop=stop, wake=wake, **changes)
    path = write_table(tmp_path / "sequencer.txt", table, ["time", *SEQUENCER_COLUMNS])
    return sequencer_latency(read_wrdata(path, SEQUENCER_COLUMNS, scale="time", stop=stop), OUTPUTS)


@pytest.mark.parametrize("rise, ready", [(False, [15, 17]), (True, [15, 17, 28])])
def test_latency_gives_each_output_its_edge_and_delay(tmp_path, rise, ready):
    late, early = bench_latency(tmp_path, rise)
    # the clock crosses half VDD 0.5 ns after each edge starts
    assert late["after_edge"] == pytest.approx(0.5e-9, abs=1e-12)
    assert late["before_edge"] == pytest.approx(249.5e-9, abs=1e-12)
    assert early["before_edge"] == pytest.approx(10.5e-9, abs=1e-12)
    edges = {"v(ref_en)": [2], "v(bias_en)": [4], "v(ready)": [15], "v(gain_sel)": [4], "v(power_sel)": [4]}
    # LOW_POWER rises in the late-phase wake-up just before READY
    reloads = {"v(ready)": ready, "v(power_sel)": [17]}
    for wakeup, expected in ((late, edges | reloads), (early, edges)):
        for name, steps in wakeup["steps"].items():
            assert [step["edge"] for step in steps] == expected[name]
            assert [step["rising"] for step in steps] == [index % 2 == 0 for index in range(len(steps))]
            for step in steps:
                assert step["delay"] == pytest.approx(DELAYS[name], abs=1e-12)
    assert late["steps"]["v(ready)"][0]["since_pd"] == pytest.approx(14 * PERIOD + 249.5e-9 + 3.5e-9, abs=1e-12)
    assert early["steps"]["v(ready)"][0]["since_pd"] == pytest.approx(14 * PERIOD + 10.5e-9 + 3.5e-9, abs=1e-12)
    change = late["pins"]["v(low_power)"]
    assert [(step["edge"], step["rising"]) for step in change] == [(14, True)]
    assert change[0]["delay"] == pytest.approx(124.5e-9, abs=1e-12)
    assert early["pins"] == {"v(low_gain)": [], "v(low_power)": []}


@pytest.mark.parametrize("wake", [0, 1])
def test_latency_reads_a_step_one_edge_late(tmp_path, wake):
    found = bench_latency(tmp_path, moves={(wake, "v(ready)"): 1, (1 - wake, "v(ref_en)"): -1})
    assert [wakeup["steps"]["v(ready)"][0]["edge"] for wakeup in found] == [16 if index == wake else 15
                                                                             for index in (0, 1)]
    assert [wakeup["steps"]["v(ref_en)"][0]["edge"] for wakeup in found] == [2 if index == wake else 1
                                                                              for index in (0, 1)]


def test_latency_reads_the_reload_one_edge_late(tmp_path):
    late, _ = bench_latency(tmp_path, True, moves={(0, "v(ready)", 2): 1, (0, "v(power_sel)"): 1})
    assert [step["edge"] for step in late["steps"]["v(ready)"]] == [15, 17, 29]
    assert [step["edge"] for step in late["steps"]["v(power_sel)"]] == [18]


def test_latency_in_half_periods_of_a_faster_clock(tmp_path):
    table = sequencer_waveforms(falls=BENCH_FALLS, pins=BENCH_PINS, stop=BENCH_STOP, wake=BENCH_WAKE, period=125e-9)
    path = write_table(tmp_path / "sequencer.txt", table, ["time", *SEQUENCER_COLUMNS])
    late, _ = sequencer_latency(read_wrdata(path, SEQUENCER_COLUMNS, scale="time"), OUTPUTS)
    assert late["steps"]["v(ready)"][0]["since_pd"] == pytest.approx(14 * 125e-9 + 124.5e-9 + 3.5e-9, abs=1e-12)


@pytest.mark.parametrize("changes, words", [
    ({"stuck": ["v(bias_en)"]}, "v\\(bias_en\\) is already high"),
    ({"drops": [(1, "v(ready)", 10e-9, 20e-9)]}, "moves more than once after edge 15"),
    ({"delays": DELAYS | {"v(gain_sel)": 0.6 * PERIOD}}, "0.60 periods after edge 4"),
    ({"moves": {(0, "v(ref_en)"): -1}, "delays": DELAYS | {"v(ref_en)": -100e-9}},
     "before the first rising clock edge"),
])
def test_latency_of_a_garbled_run_fails(tmp_path, changes, words):
    with pytest.raises(MeasureError, match=words):
        bench_latency(tmp_path, **changes)


def test_latency_without_the_end_of_a_wakeup_fails(tmp_path):
    table = sequencer_waveforms(falls=BENCH_FALLS, pins=BENCH_PINS, stop=BENCH_STOP, wake=BENCH_WAKE)
    inside = table["time"] < 8.5e-6
    cut = {name: values[inside] for name, values in table.items()}
    with pytest.raises(MeasureError, match="never rises again"):
        sequencer_latency(cut, OUTPUTS)


# WHOLE SCRIPT ON A MADE-UP RUN
RF = {"s21_db": 15, "s11_db": -12, "s22_db": -5, "s12_db": -40, "nf_db": 2.5, "k_min": 1.5, "mu_min": 1.1,
      "stability_wide": 1.05, "mu_band": 1.2, "mu_band_ghz": 15.0, "power_mw": 0.75}
WAKEUP = {"settle_us": 2.5, "current_settle_us": 2.5, "well_settle_us": 1.3, "t_ready_us": 3.75,
          "ready_margin_ns": 1300, "vwell_v": 0.38, "p_active_mw": 0.75}
FIGURES = {
    "rf": RF,
    "rf_lowpower": RF | {"s21_db": 12, "power_mw": 0.4},
    "rf_lowgain": RF | {"s21_db": 3.5, "nf_db": 16.5},
    "wakeup_lowpower": WAKEUP | {"p_active_mw": 0.4},
    "modes": {f"{kind}_{change}_{unit}": value for kind, unit, value in (("settle", "us", 1.5), ("margin", "ns", 1800),
                                                                        ("p", "mw", 0.75))
              for change in ("low_power_rise", "low_power_fall", "low_gain_rise")}
             | {"settle_wake_us": 2.4, "margin_wake_ns": 1400, "settle_us": 2.4, "ready_margin_ns": 1400,
                "ready_max_v": 2e-6},
    "compression": {"lowgain_gain_db": 3.8, "lowgain_compression_db": 0.07, "highgain_gain_db": 17.3,
                    "highgain_compression_db": 1.85, "highgain_p1db_dbm": -21.9},
    "main": {"gain_db": 16},
    "wakeup": WAKEUP,
    "sleep": {"i_sleep_ua": 0.01, "ready_max_v": 1e-5},
    "bodybias": {"i_block_ua": 2.0, "vwell_v": 0.38},
    "startup": {"iref_min_ua": 70},
    "interrupt": {"ready_max_v": 1e-3, "settle_us": 2.5},
    "model": {"s21_db": 15.2, "s21_error_db": 0.2, "iip3_dbm": -10},
    "flow": {"route_violations": 0, "setup_slack_ns": 3.7, "hold_slack_ns": 0.3},
}
MISMATCH = {"s21_mismatch": [17.1, 16.9, 17.4], "active_power_mismatch": [0.8, 0.7, 0.75],
            "well_bias_limit_mismatch": [0.381, 0.383, 0.382], "sequencer_steps_mismatch": [0.013, 0.017, 0.012]}
MARKERS = ["characteristics", "timing", "model", "flow", "mismatch", "area", "sparameters", "noise_figure", "stability",
           "wakeup", "modes", "mu_modes", "compression", "mode_changes", "latency"]
RECORDED = {"rf_both": RF | {"s21_db": -0.3, "nf_db": 16.8, "power_mw": 0.39}}


def corner_value(value, corner):
    # figures spread by corner so that ss_cold is lowest and ss_hot highest, whatever their sign
    return value * (1 + 0.01 * (CORNERS[corner] - 3) * math.copysign(1, value))


def write_bench(run, bench, figures, vccs, corners=CORNERS):
    for corner in corners:
        folder = run / "spec" / bench / corner
        folder.mkdir(parents=True)
        printed = "".join(f"{name} = {corner_value(value, corner):.6g}\n" for name, value in figures.items())
        if bench in ("model", "flow"):
            (folder / "command.log").write_text(printed)
            continue
        (folder / "run.log").write_text("No. of Data Rows : 100\n")
        (folder / "post.log").write_text(printed)
        if bench.startswith("rf"):
            (folder / "rf.s2p").write_text((vccs / "rf.s2p").read_text())
            write_noise(folder / "noise.txt", BAND, band_figures(BAND) + CORNERS[corner] / 10)
        if bench == "wakeup":
            write_table(folder / "wakeup.txt", waveforms(), ["time", *COLUMNS])


def recorded_runs(vccs, folder, **changes):
    both = folder / "both"
    write_bench(both, "rf_both", RECORDED["rf_both"], vccs)
    latency = folder / "latency"
    write_bench(latency, "sequencer", {"worst_offset": 0.136, "wrong_wakeups": 0, "wakeups": 2}, vccs, ["ss_cold"])
    table = sequencer_waveforms(**{"falls": BENCH_FALLS, "pins": BENCH_PINS, "stop": BENCH_STOP, "wake": BENCH_WAKE}
                                | changes)
    write_table(latency / "spec" / "sequencer" / "ss_cold" / "sequencer.txt", table, ["time", *SEQUENCER_COLUMNS])
    for run in (both, latency):
        (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return ["--bench-run", f"rf_both={both}", "--bench-run", f"sequencer={latency}"]


@pytest.fixture
def made_up_run(vccs, tmp_path):
    run = tmp_path / "run"
    for bench, figures in FIGURES.items():
        write_bench(run, bench, figures, vccs)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},tt sample {index},{value},,schematic" for row, values in MISMATCH.items()
              for index, value in enumerate(values, 1)]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    for cell, corner in (("cueban_core", (101.0, 104.3)), ("cueban_attenuator", (51.9, 64.3))):
        library = gdstk.Library()
        library.new_cell("flat").add(gdstk.rectangle((2.3, 2.3), corner))
        (run / "cells" / cell).mkdir(parents=True)
        library.write_gds(str(run / "cells" / cell / "flat.gds"))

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
    for name in ["sparameters", "noise_figure", "stability", "mu_modes", "wakeup"]:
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
    assert ("extracted core, extracted attenuator, schematic reference, schematic supply filter, generated sequencer"
            in rows["Active power"][0])
    assert mismatch.split()[1:4] == ["3", "16.90", "17.40"]
    assert "core ``cueban_core`` is 98.7 um wide and 102.0 um high" in " ".join(text.split())
    assert "attenuator ``cueban_attenuator`` is 49.6 um wide and 62.0 um high" in " ".join(text.split())
    # every block but the latency table, which comes from a recorded run alone
    assert " ".join(text.split()).count("``signoff run signoff/cueban.toml``") == len(MARKERS) - 1
    assert "``make both`` makes, which was not given" in " ".join(text.split())
    assert "``make latency`` makes, which was not given" in " ".join(text.split())
    assert not [line for line in text.splitlines() if line.startswith("low gain, low power")]
    assert "1.0290 (ss_cold)  1.0500  1.0710 (ss_hot)" in rows["Lowest of K and mu"][0]
    assert "1 to 20 GHz" in rows["Lowest mu"][1] and "1.1760 (ss_cold)  1.2000  1.2240 (ss_hot)" in rows["Lowest mu"][1]
    assert rows["Frequency of lowest mu"][0].split()[8:15] == ["14.7", "(ss_cold)", "15.0", "15.3", "(ss_hot)", "GHz",
                                                              "extracted"]
    modes = [line.split("  ")[0] for line in text.splitlines() if line.startswith(("high gain ", "low "))]
    assert modes == ["high gain"] * 8 + ["low power"] * 8 + ["low gain"] * 8
    words = " ".join(text.split())
    assert "the rows mu_band, lowpower_mu_band and lowgain_mu_band" in words
    assert "in high gain, low power and low gain from 0.1 to 20 GHz" in words
    assert "The low gain, low power panel needs the recorded run that ``make both`` makes" in words
    assert "not unconditionally stable" not in words
    assert "Active power in low power is stated at tt only" not in text
    assert "1.81 (ss_cold)" in rows["Compression in high gain"][0]
    assert "1.89 (ss_hot)" in rows["Compression in high gain"][0]
    assert "-22.3 (ss_cold)" in rows["Input 1 dB compression point in high gain"][0]
    assert "1764 (ss_cold)" in rows["READY after settling, LOW_GAIN rises"][0]
    assert "at most 4" in rows["Longest settling"][0] and "at least 0" in rows["Least READY after settling"][0]


def test_script_takes_in_the_recorded_runs(made_up_run, vccs, tmp_path):
    run, doc = made_up_run
    result = generate(run, doc, *recorded_runs(vccs, tmp_path))
    assert result.returncode == 0, result.stderr
    text = doc.read_text()
    words = " ".join(text.split())
    both = [line for line in text.splitlines() if line.startswith("low gain, low power")]
    assert [line.split("  ")[1].strip() for line in both] == ["S21", "S11", "S22", "Noise figure",
                                                               "Lowest of K and mu", "Lowest mu",
                                                               "Frequency of lowest mu", "Active power"]
    assert both[0].split()[10:15] == ["-0.31", "(ss_cold)", "-0.30", "-0.29", "(ss_hot)"]
    assert "0.3822 (ss_cold)  0.3900  0.3978 (ss_hot)" in both[7]
    assert "in high gain, low power, low gain and low gain, low power from 0.1 to 20 GHz" in words
    assert "panel needs the recorded run" not in words
    assert f"rf_both in ``{tmp_path / 'both'}``" in words
    assert "at tt, ss_cold, ss_hot, ff_cold and ff_hot" in words
    latency = {line.split()[0]: line.split()[1:] for line in text.splitlines()
               if line.startswith(("REF_EN ", "BIAS_EN ", "READY ", "GAIN_SEL ", "POWER_SEL "))}
    assert latency == {"REF_EN": ["2", "2.5", "2", "2.5"], "BIAS_EN": ["4", "2.8", "4", "2.8"],
                       "READY": ["15", "3.5", "15", "3.5"], "GAIN_SEL": ["4", "2.9", "4", "2.9"],
                       "POWER_SEL": ["17", "3.2", "4", "3.2"]}
    assert "late-phase wake-up PD falls 0.5 ns after a rising clock edge" in words
    assert "early-phase wake-up PD falls 10.5 ns before one" in words
    assert "READY first rises on rising edge 15 after PD falls in both wake-ups, 3.75 us after" in words
    assert ("In the late-phase wake-up LOW_POWER rises 124.5 ns after rising edge 14, and POWER_SEL follows on edge 17, "
            "3.2 ns after it. READY rises on edge 15, 3.5 ns after it and falls on edge 17, 3.5 ns after it, 0.63 us "
            "after LOW_POWER rose.") in words
    assert "stays low" not in words
    assert f"sequencer in ``{tmp_path / 'latency'}``" in words and "at ss_cold (1.0 V, 0 C)" in words


@pytest.mark.parametrize("wake", [0, 1])
def test_script_names_each_ready_edge_when_they_differ(made_up_run, vccs, tmp_path, wake):
    run, doc = made_up_run
    result = generate(run, doc, *recorded_runs(vccs, tmp_path, moves={(wake, "v(ready)"): 1}))
    assert result.returncode == 0, result.stderr
    late, early = (16, 15) if wake == 0 else (15, 16)
    assert (f"READY first rises on rising edge {late} in the late-phase wake-up and {early} in the early-phase "
            f"wake-up") in " ".join(doc.read_text().split())


def test_script_names_a_mode_output_that_stays_low_with_its_pin(made_up_run, vccs, tmp_path):
    run, doc = made_up_run
    result = generate(run, doc, *recorded_runs(vccs, tmp_path, pins=BENCH_PINS | {"v(low_power)": 20e-6}))
    assert result.returncode == 0, result.stderr
    words = " ".join(doc.read_text().split())
    assert ("POWER_SEL stays low in the late-phase wake-up, in which LOW_POWER is low. POWER_SEL stays low in the "
            "early-phase wake-up, in which LOW_POWER is low.") in words
    assert "follows on edge" not in words


@pytest.mark.parametrize("shift, words", [(None, "POWER_SEL stays low in the late-phase wake-up"),
                                          (-14, "POWER_SEL does not follow LOW_POWER in the late-phase wake-up")])
def test_script_fails_on_a_mode_output_that_does_not_follow_its_pin(made_up_run, vccs, tmp_path, shift, words):
    # POWER_SEL never rises, or rises with BIAS_EN before LOW_POWER does
    run, doc = made_up_run
    before = doc.read_text()
    result = generate(run, doc, *recorded_runs(vccs, tmp_path, moves={(0, "v(power_sel)"): shift}))
    assert result.returncode != 0 and words in result.stderr
    assert doc.read_text() == before


def test_script_fails_on_a_mode_output_that_stays_low_with_its_pin_high(made_up_run, vccs, tmp_path):
    run, doc = made_up_run
    before = doc.read_text()
    result = generate(run, doc, *recorded_runs(vccs, tmp_path, moves={(1, "v(gain_sel)"): None}))
    assert result.returncode != 0 and "GAIN_SEL stays low in the early-phase wake-up" in result.stderr
    assert doc.read_text() == before


def test_script_fails_on_a_cut_short_latency_run(made_up_run, vccs, tmp_path):
    run, doc = made_up_run
    options = recorded_runs(vccs, tmp_path)
    path = tmp_path / "latency" / "spec" / "sequencer" / "ss_cold" / "sequencer.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) // 2]))
    result = generate(run, doc, *options)
    assert result.returncode != 0 and "sequencer.txt" in result.stderr


def test_script_fails_on_a_recorded_run_short_of_a_corner(made_up_run, vccs, tmp_path):
    run, doc = made_up_run
    options = recorded_runs(vccs, tmp_path)
    for path in sorted((tmp_path / "both" / "spec" / "rf_both" / "ff_cold").iterdir()):
        path.unlink()
    (tmp_path / "both" / "spec" / "rf_both" / "ff_cold").rmdir()
    result = generate(run, doc, *options)
    assert result.returncode != 0 and "rf_both did not run at ff_cold" in result.stderr


def test_script_gives_the_run_s_own_end(made_up_run):
    run, doc = made_up_run
    result = generate(run, doc, "--ended", "2026-12-24 17:20")
    assert result.returncode == 0, result.stderr
    assert "``signoff run signoff/cueban.toml`` of 2026-12-24 17:20 UTC, which ended SIGNOFF OPEN" in (
        " ".join(doc.read_text().split()))
    for garbled in ["2026-12-24", "24.12.2026 17:20", "2026-12-24 25:20"]:
        result = generate(run, doc, "--ended", garbled)
        assert result.returncode != 0 and "--ended takes a time" in result.stderr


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


# MU IN EVERY MODE
EDGE = [[0, 0.99], [0.99, 0]]  # mu of 1 / 0.99 ** 2
DIP = [[0, 0.95], [0.95, 0]]  # mu of 1 / 0.95 ** 2
MU_ROWS = [{"name": "mu_band", "figure": "rf.mu_band", "min": 1},
           {"name": "lowpower_mu_band", "figure": "rf_lowpower.mu_band", "min": 1},
           {"name": "lowgain_mu_band", "figure": "rf_lowgain.mu_band", "min": 1}]


def mu_sheet(run, rows=MU_ROWS, runs=None):
    corners = {corner: {"name": corner} for corner in CORNERS}
    sources = {bench: "iref schematic, core extracted" for bench in datasheet.MODE_BENCHES.values()}
    return datasheet.Datasheet(datasheet.Run(run, "a made-up run"), runs or {}, corners, rows, sources, {}, "")


def dots(figure):
    # each panel's lowest-mu markers, one a corner, in the corners' order
    return [[(line.get_xdata()[0], line.get_ydata()[0]) for line in panel.lines if line.get_marker() == "o"]
            for panel in figure.axes]


def test_mu_plot_marks_the_lowest_mu_from_1_to_20_ghz(made_up_run):
    run, _ = made_up_run
    write_sweep(run / "spec" / "rf" / "ss_hot" / "rf.s2p", {0.5: EDGE, 0.9: EDGE, 7.3: DIP})
    write_sweep(run / "spec" / "rf_lowgain" / "ff_cold" / "rf.s2p", {0.9: EDGE, 20.0: DIP})
    write_sweep(run / "spec" / "rf_lowpower" / "tt" / "rf.s2p", {1.0: EDGE, 12.0: DIP})
    figure, caption = datasheet.plot_mu_modes(mu_sheet(run))
    found = dots(figure)
    assert found[0][2] == (pytest.approx(7.3), pytest.approx(1 / 0.95 ** 2 - 1, rel=1e-5))
    assert found[2][3] == (pytest.approx(20.0), pytest.approx(1 / 0.95 ** 2 - 1, rel=1e-5))
    assert found[1][0] == (pytest.approx(1.0), pytest.approx(1 / 0.99 ** 2 - 1, rel=1e-5))
    assert [len(panel) for panel in found] == [5, 5, 5, 0]
    assert "not unconditionally stable" not in caption
    assert "from the rf, rf_lowpower and rf_lowgain testbenches (extracted core, schematic reference)" in caption


@pytest.mark.parametrize("first, second", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_mu_plot_draws_mu_at_or_below_1_on_its_floor_and_names_it(made_up_run, first, second):
    run, _ = made_up_run
    write_sweep(run / "spec" / "rf_lowgain" / first / "rf.s2p", {15.0: UNSTABLE})
    write_sweep(run / "spec" / "rf" / second / "rf.s2p", {3.0: LEAST})
    figure, caption = datasheet.plot_mu_modes(mu_sheet(run))
    assert f"not unconditionally stable in high gain at {second} and low gain at {first}, where mu" in caption
    panel = figure.axes[2]
    crosses = [line for line in panel.lines if line.get_marker() == "x" and len(line.get_xdata())]
    assert len(crosses) == 1 and list(crosses[0].get_xdata()) == pytest.approx([15.0])
    assert list(crosses[0].get_ydata()) == [datasheet.MU_FLOOR]
    assert min(min(line.get_ydata()) for line in panel.lines if len(line.get_ydata())) == datasheet.MU_FLOOR
    assert panel.get_ylim()[0] == pytest.approx(datasheet.MU_FLOOR)


def test_mu_plot_names_each_source_when_they_differ(made_up_run):
    run, _ = made_up_run
    sheet = mu_sheet(run)
    sheet.sources["rf_lowgain"] = "iref schematic, core extracted, attenuator extracted"
    _, caption = datasheet.plot_mu_modes(sheet)
    assert ("(extracted core, schematic reference in rf and rf_lowpower and extracted core, extracted attenuator, "
            "schematic reference in rf_lowgain)") in caption


def test_mu_plot_needs_a_row_and_every_sweep(made_up_run):
    run, _ = made_up_run
    with pytest.raises(MeasureError, match="no row on the lowest mu"):
        datasheet.plot_mu_modes(mu_sheet(run, rows=[{"name": "stability_mu", "figure": "rf.mu_min", "min": 1}]))
    path = run / "spec" / "rf_lowpower" / "ff_hot" / "rf.s2p"
    path.write_text(path.read_text()[:2000])
    with pytest.raises(MeasureError, match="cut short"):
        datasheet.plot_mu_modes(mu_sheet(run))
    path.unlink()
    with pytest.raises(MeasureError, match="missing"):
        datasheet.plot_mu_modes(mu_sheet(run))
