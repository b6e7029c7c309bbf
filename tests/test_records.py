import importlib.util
import itertools
import math
import tomllib
from pathlib import Path

import pytest

from measure import MeasureError
from measure.records import (applies, bench_figures, limit_text, meets, sample_figures, spec_rows, spread,
                             status)

LOADER = importlib.util.spec_from_file_location("records", Path(__file__).parents[1] / "scripts" / "records.py")
records = importlib.util.module_from_spec(LOADER)
LOADER.loader.exec_module(records)

GAIN = {"name": "s21", "figure": "rf.s21_db", "min": 8, "unit": "dB"}
POWER = {"name": "active_power", "figure": "wakeup.p_active_mw", "max": 1.0, "unit": "mW", "corners": ["tt"]}
SAMPLED = {"name": "s21_mismatch", "figure": "rf.s21_db", "min": 8, "samples": 20}
LINE = "rf sf_cold_1v0: s21_db=16.301, s11_db=-22.32, k_min=4.8003, nf_db=2.4243"
RUN_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 8393
i_block             =  2.064709e-06 from=  4.000000e-06 to=  5.000000e-06
vwell_end           =  failed
i_block_ua = 2.0647090000e+00
"""


# ROWS
def test_rows_follow_includes(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "s21"\nfigure = "rf.s21_db"\nmin = 8\n')
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "sleep"\nfigure = "sleep.i_ua"\n'
                                       'max = 1\n')
    (tmp_path / "extra.toml").write_text('include = ["top.toml"]\n')
    assert [row["name"] for row in spec_rows("extra.toml")] == ["s21", "sleep"]


@pytest.mark.parametrize("text", ['include = "none.toml"\n', '[[spec]\nname = "s21"\n'])
def test_bad_configuration_fails(tmp_path, text):
    (tmp_path / "top.toml").write_text(text)
    with pytest.raises((OSError, tomllib.TOMLDecodeError)):
        spec_rows(tmp_path / "top.toml")


def test_limits_are_met_at_the_bound_only():
    assert meets(GAIN, 8.0) and not meets(GAIN, 7.99) and not meets(GAIN, math.nan)
    assert meets(POWER, 1.0) and not meets(POWER, 1.01) and meets(POWER, -5.0)
    assert status(GAIN, 7.5) == "missed" and status(dict(GAIN, stretch=True), 7.5) == "missed (stretch)"
    assert limit_text({"min": 8, "max": 12.5}) == "at least 8 and at most 12.5"


def test_rows_apply_where_the_configuration_states_them():
    assert applies(GAIN, "sf_cold_1v0", sampled=False) and applies(GAIN, "ss_cold", sampled=True)
    assert not applies(POWER, "sf_cold_1v0", sampled=False) and applies(POWER, "tt", sampled=True)
    assert applies(SAMPLED, "tt", sampled=True)
    assert not applies(SAMPLED, "tt", sampled=False) and not applies(SAMPLED, "ss_cold", sampled=True)


# SIGNOFF OUTPUT
def test_figures_of_the_line_that_signoff_prints(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(f"{LINE}\nrf sf_cold_1v0 mismatch: s21_db=16.1..16.5(sigma 0.1)\n"
                   "row s21, met on the schematic: 16.3014 dB (at least 8) at sf_cold_1v0\n")
    assert bench_figures(log, "rf sf_cold_1v0") == {"s21_db": 16.301, "s11_db": -22.32, "k_min": 4.8003,
                                                    "nf_db": 2.4243}


@pytest.mark.parametrize("text, words", [
    ("rf tt: ngspice: bogus: no such command, x; see build/rf/tt/run.log\n", "reports rf tt as ngspice"),
    ("rf tt: s21_db=17.7, nf_db=none\n", "reports rf tt as"),
    ("rf tt: no line 'name = number' was printed\n", "reports rf tt as"),
    ("SIGNOFF ERROR: there is no bench rf\n", "0 lines for rf tt .SIGNOFF ERROR"),
    (f"{LINE}\n", "0 lines"),
    ("rf tt: s21_db=17.7\nrf tt: s21_db=17.8\n", "2 lines"),
])
def test_failed_or_unclear_run_fails(tmp_path, text, words):
    log = tmp_path / "sim.log"
    log.write_text(text)
    with pytest.raises(MeasureError, match=words):
        bench_figures(log, "rf tt")


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="not made"):
        bench_figures(tmp_path / "sim.log", "rf tt")


def test_figures_of_a_sample(tmp_path):
    (tmp_path / "run.log").write_text(RUN_LOG)
    (tmp_path / "post.log").write_text("s21_db = 17.5062\nnote: done\n")
    assert sample_figures(tmp_path) == {"i_block": 2.064709e-06, "i_block_ua": 2.064709, "s21_db": 17.5062}
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log is missing"):
        sample_figures(tmp_path)


# SAMPLES
def test_spread_of_known_samples():
    values = [2, 4, 4, 4, 5, 5, 7, 9]
    deviation = math.sqrt(32 / 7)
    assert spread(values, "min") == pytest.approx((5.0, deviation, 2, 5.0 - 3 * deviation))
    assert spread(values, "max") == pytest.approx((5.0, deviation, 9, 5.0 + 3 * deviation))


def test_worst_sample_in_every_order():
    for order in itertools.permutations([9.1, 12.4, 10.2]):
        assert spread(list(order), "min")[2] == 9.1
        assert spread(list(order), "max")[2] == 12.4


@pytest.mark.parametrize("values", [[], [1.0], [1.0, math.nan], [1.0, math.inf]])
def test_too_few_or_bad_samples_fail(values):
    with pytest.raises(MeasureError):
        spread(values, "min")


# DOCUMENTS
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "cueban.toml").write_text(
        '[[spec]]\nname = "s21"\nfigure = "rf.s21_db"\nmin = 8\nunit = "dB"\n'
        '[[spec]]\nname = "s21_mismatch"\nfigure = "rf.s21_db"\nmin = 8\nsamples = 20\nunit = "dB"\n'
        '[[spec]]\nname = "active_power"\nfigure = "wakeup.p_active_mw"\nmax = 1.0\ncorners = ["tt"]\n'
        'unit = "mW"\n')


def sim_log(command, text):
    Path(command[-1]).mkdir(parents=True, exist_ok=True)
    (Path(command[-1]) / "sim.log").write_text(text)


def test_crossings_judge_report_and_fail(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    for crossing in records.CROSSINGS:
        sim_log(records.command("rf", crossing, 0, 1), f"rf {crossing}: s21_db=16.3, s12_db=-40\n")
        sim_log(records.command("wakeup", crossing, 0, 1), f"wakeup {crossing}: p_active_mw=1.2\n")
    sim_log(records.command("rf", "sf_cold_1v0", 0, 1), "rf sf_cold_1v0: s21_db=7.9, s12_db=-40\n")
    sim_log(records.command("rf", "fs_hot_1v2", 0, 1), "rf fs_hot_1v2: s12_db=-40\n")
    sim_log(records.command("wakeup", "ff_hot_1v0", 0, 1), "wakeup ff_hot_1v0: ngspice: timestep too small\n")
    benches = ["rf", "wakeup", "sequencer"]
    text, problems = records.crossings(benches, records.planned("crossings", benches, {}, 1))
    assert len(problems) == 3 + len(records.CROSSINGS)
    assert "``rf.s21_db`` at sf_cold_1v0 missed at least 8 dB (s21) with 7.9 dB" in problems
    assert "``rf.s21_db`` at fs_hot_1v2 failed, 1 of 1 runs printed no value" in problems
    assert any(problem.startswith("wakeup at ff_hot_1v0 failed") for problem in problems)
    assert text.count("     - recorded for the datasheet") == len(records.CROSSINGS) - 1
    assert text.count("     - met") == len(records.CROSSINGS) - 2


def test_mismatch_counts_samples_and_holds_the_target(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    power = {"tt": [0.80, 0.85, 0.96, 0.75], "ss_cold": [0.5, 0.6]}
    for corner, values in power.items():
        command = records.command("wakeup", corner, len(values), 2)
        sim_log(command, f"wakeup {corner} mismatch: p_active_mw=0.5..0.9(sigma 0.1)\n")
        for sample, value in enumerate(values, 1):
            folder = Path(command[-1]) / "spec" / "wakeup" / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("No. of Data Rows : 100\n")
            (folder / "post.log").write_text(f"p_active_mw = {value}\n")
    text, problems = records.mismatch(["wakeup"], records.planned("mismatch", ["wakeup"], {"tt": 4, "ss_cold": 2}, 2))
    assert problems == ["``wakeup.p_active_mw`` at tt missed mean + 3 sd at most 0.95 mW (design target) "
                        "with 1.1094 mW, 3 of 4 samples met it"]
    assert "     - 0.96 mW\n     - 1.1094 mW\n     - at most 1 mW (active_power)\n     - 4 of 4\n     - met" in text

    (Path("build/mismatch/wakeup.ss_cold/spec/wakeup/ss_cold_sample_2/post.log")).write_text("p_active_mw = nan\n")
    sim_log(records.command("rf", "tt", 4, 2), "rf tt mismatch: 1 of 4 runs failed: ngspice: x\n")
    benches = ["wakeup", "rf"]
    _, problems = records.mismatch(benches, records.planned("mismatch", benches, {"tt": 4, "ss_cold": 2}, 2))
    assert "``wakeup.p_active_mw`` at ss_cold failed, 1 of 2 runs printed no value" in problems
    assert "rf at tt failed, signoff reports 1 of 4 runs failed: ngspice: x" in problems
