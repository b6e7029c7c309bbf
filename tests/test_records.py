import importlib.util
import itertools
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import pytest

from measure import MeasureError
from measure.records import (applies, bench_figures, figure_unit, limit_text, meets, sample_figures, spec_rows,
                             spread, status)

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
    (tmp_path / "doc").mkdir()
    (tmp_path / "signoff" / "cueban.toml").write_text(
        '[[spec]]\nname = "s21"\nfigure = "rf.s21_db"\nmin = 8\nunit = "dB"\n'
        '[[spec]]\nname = "s21_mismatch"\nfigure = "rf.s21_db"\nmin = 8\nsamples = 20\nunit = "dB"\n'
        '[[spec]]\nname = "active_power"\nfigure = "wakeup.p_active_mw"\nmax = 1.0\ncorners = ["tt"]\n'
        'unit = "mW"\n')


def sim_log(command, text):
    Path(command[-1]).mkdir(parents=True, exist_ok=True)
    (Path(command[-1]) / "sim.log").write_text(text)


def table_lines(text, first):
    return [re.split(r"\s{2,}", line) for line in text.splitlines() if line.startswith(f"{first} ")]


def test_units_come_from_the_row_or_the_name():
    assert figure_unit("rf.s21_db", []) == "dB" and figure_unit("wakeup.vwell_v", []) == "V"
    offset = {"figure": "sequencer.worst_offset", "unit": "periods"}
    assert figure_unit("sequencer.worst_offset", [offset]) == "periods"
    assert figure_unit("rf.s12_db", [{"figure": "rf.s12_db", "unit": "dBc"}]) == "dBc"
    assert figure_unit("rf.k_min", []) == "" and figure_unit("startup.igb_fast_end", []) == ""


def test_simple_table_and_run_times(tmp_path):
    header = [["Crossing", "s21_db"], ["", "(dB)"]]
    assert records.table(header, [["ss", "7.9 missed"]]) == (
        "========  ==========\nCrossing  s21_db\n          (dB)\n========  ==========\n"
        "ss        7.9 missed\n========  ==========")

    commands = [["signoff", "--out", str(tmp_path / name)] for name in ("first", "second", "third")]
    assert records.ended(commands) == "No run has left a log."
    for command, stamp in zip(commands, [1798080900, 1798080780, 1798166400]):
        sim_log(command, "")
        os.utime(Path(command[-1]) / "sim.log", (stamp, stamp))
    assert records.ended(commands[1:2]) == "The run ended on 2026-12-24 at 02:53 UTC."
    assert records.ended(commands[:2]) == "The runs ended on 2026-12-24 between 02:53 and 02:55 UTC."
    assert records.ended(commands) == "The runs ended between 2026-12-24 02:53 and 2026-12-25 02:40 UTC."


def test_crossings_judge_report_and_fail(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    for crossing in records.CROSSINGS:
        sim_log(records.command("rf", crossing, 0, 1), f"rf {crossing}: s21_db=16.3, s12_db=-40\n")
        sim_log(records.command("wakeup", crossing, 0, 1), f"wakeup {crossing}: p_active_mw=1.2\n")
    sim_log(records.command("rf", "sf_cold_1v0", 0, 1), "rf sf_cold_1v0: s21_db=7.9, s12_db=-40\n")
    sim_log(records.command("rf", "fs_hot_1v2", 0, 1), "rf fs_hot_1v2: s12_db=-40\n")
    sim_log(records.command("rf", "ss_cold_1v2", 0, 1), "rf ss_cold_1v2: s21_db=8.1\n")
    sim_log(records.command("wakeup", "ff_hot_1v0", 0, 1), "wakeup ff_hot_1v0: ngspice: timestep too small\n")
    benches = ["rf", "wakeup", "sequencer"]
    text, problems = records.crossings(benches, records.planned("crossings", benches, {}, 1))
    assert len(problems) == 3 + len(records.CROSSINGS)
    assert "``rf.s21_db`` at sf_cold_1v0 missed at least 8 dB (s21) with 7.9 dB" in problems
    assert "``rf.s21_db`` at fs_hot_1v2 failed, signoff printed no value" in problems
    assert any(problem.startswith("wakeup at ff_hot_1v0 failed") for problem in problems)
    assert "sequencer at ff_hot_passives_high failed, build/crossings/sequencer.ff_hot_passives_high/sim.log" \
           " is missing, so the run was not made" in problems

    assert table_lines(text, "Crossing")[1] == ["Crossing", "s21_db", "s12_db"]
    assert table_lines(text, "sf_cold_1v0")[1] == ["sf_cold_1v0", "7.9 missed", "-40"]
    assert table_lines(text, "fs_hot_1v2")[1] == ["fs_hot_1v2", "failed", "-40"]
    assert table_lines(text, "ss_cold_1v2")[1] == ["ss_cold_1v2", "8.1", "not printed"]
    assert table_lines(text, "ff_hot_1v0")[2] == ["ff_hot_1v0", "failed"]
    assert [line[1] for line in table_lines(text, "sf_hot_1v2")] == ["sf", "16.3", "1.2", "failed"]
    assert re.search(r"^ +\(dB\) +\(dB\)$", text, re.MULTILINE) and re.search(r"^ +\(mW\)$", text, re.MULTILINE)

    prose = " ".join(text.split())
    assert "At every crossing we judge ``s21_db`` against s21 (at least 8 dB). We record ``s12_db``, which" in prose
    assert "We record ``p_active_mw`` for the datasheet, against active_power (at most 1 mW at tt only)." in prose
    assert prose.count("against active_power") == 1 and prose.count("(at least 8 dB)") == 1
    assert text.count("signoff sim") == 3
    assert "rf --corner CROSSING --samples 0 -j 1 --out build/crossings/rf.CROSSING" in text
    assert "The runs ended on" in text and "No run has left a log." in text


def test_mismatch_counts_samples_and_holds_the_target(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    values = {("wakeup", "tt"): ("p_active_mw", [0.80, 0.85, 0.96, 0.75]),
              ("wakeup", "ss_cold"): ("p_active_mw", [0.5, 0.6]),
              ("rf", "tt"): ("s21_db", [17.1, 7.5, 16.2, 18.0]),
              ("rf", "ss_cold"): ("s21_db", [9.0, 8.5])}
    for (bench, corner), (name, samples) in values.items():
        command = records.command(bench, corner, len(samples), 2)
        sim_log(command, f"{bench} {corner} mismatch: {name}=0.5..0.9(sigma 0.1)\n")
        for sample, value in enumerate(samples, 1):
            folder = Path(command[-1]) / "spec" / bench / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text("No. of Data Rows : 100\n")
            (folder / "post.log").write_text(f"{name} = {value}\n")
    benches = ["wakeup", "rf"]
    text, problems = records.mismatch(benches, records.planned("mismatch", benches, {"tt": 4, "ss_cold": 2}, 2))
    assert problems == ["``wakeup.p_active_mw`` at tt missed mean + 3 sd at most 0.95 mW (design target) "
                        "with 1.1094 mW, 3 of 4 samples met it",
                        "``rf.s21_db`` at tt missed at least 8 dB (s21, s21_mismatch) with 7.5 dB, "
                        "3 of 4 samples met it"]
    power, target, cold = table_lines(text, "``p_active_mw``")
    assert power == ["``p_active_mw``", "mW", "0.84", "0.089815", "0.96", "1.1094", "at most 1 mW (active_power)",
                     "4 of 4", "met"]
    assert target[6:] == ["mean + 3 sd at most 0.95 mW (design target)", "3 of 4", "missed"]
    assert cold[4:] == ["0.5 to 0.6", "0.33787 to 0.76213", "recorded"]
    gain, gain_cold = table_lines(text, "``s21_db``")
    assert gain[4:] == ["7.5", "0.13223", "at least 8 dB (s21, s21_mismatch)", "3 of 4", "missed"]
    assert gain_cold[4:] == ["8.5", "7.6893", "at least 8 dB (s21)", "2 of 2", "met"]
    assert "We record ``p_active_mw`` for the datasheet" in " ".join(text.split())
    assert text.count("--out build/mismatch/wakeup.tt") == 1 and text.count("signoff sim") == 4

    (Path("build/mismatch/wakeup.ss_cold/spec/wakeup/ss_cold_sample_2/post.log")).write_text("p_active_mw = nan\n")
    sim_log(records.command("rf", "tt", 4, 2), "rf tt mismatch: 1 of 4 runs failed: ngspice: x\n")
    text, problems = records.mismatch(benches, records.planned("mismatch", benches, {"tt": 4, "ss_cold": 2}, 2))
    assert "``wakeup.p_active_mw`` at ss_cold failed, 1 of 2 samples printed no value" in problems
    assert "rf at tt failed, signoff reports 1 of 4 runs failed: ngspice: x" in problems
    assert table_lines(text, "``p_active_mw``")[2][-1] == "failed"
    assert "The run failed, because signoff reports 1 of 4 runs failed: ngspice: x." in text


def test_document_step_fails_on_a_miss(tmp_path, monkeypatch):
    project(tmp_path, monkeypatch)
    for crossing in records.CROSSINGS:
        gain = 7.9 if crossing == "ff_hot_1v0" else 16
        sim_log(records.command("rf", crossing, 0, 1), f"rf {crossing}: s21_db={gain}\n")
    monkeypatch.setattr(sys, "argv", ["records.py", "crossings", "rf"])
    with pytest.raises(SystemExit, match="1 misses or failures"):
        records.main()
    assert "ff_hot_1v0            7.9 missed" in Path("doc/crossings.rst").read_text()

    for crossing in records.CROSSINGS:
        sim_log(records.command("rf", crossing, 0, 1), f"rf {crossing}: s21_db=16\n")
    records.main()
    assert "met its row at every crossing" in Path("doc/crossings.rst").read_text()


def test_sample_figures_of_a_command(tmp_path):
    (tmp_path / "command.log").write_text("s21_error_db = 0.11\ns21_db = 17.77\n")
    assert sample_figures(tmp_path) == {"s21_error_db": 0.11, "s21_db": 17.77}


def test_a_record_names_the_command_that_ran(tmp_path):
    planned = records.command("rf", "tt", 200, 2)
    planned[-1] = str(tmp_path / "rf.tt")
    assert records.command_run(planned) == " ".join(planned)
    sim_log(planned, "ran\n")
    assert records.command_run(planned) == " ".join(planned)
    ran = " ".join(planned).replace("-j 2", "-j 5")
    sim_log(planned, f"{ran}\nrf tt: s21_db=16\n")
    assert records.command_run(planned) == ran
