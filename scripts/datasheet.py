#!/usr/bin/env python3

import argparse
import json
import sys
import textwrap
import tomllib
from dataclasses import dataclass, replace
from datetime import datetime, timezone
from pathlib import Path

import gdstk
import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from measure import MeasureError
from measure.corners import read_values, worst_corner
from measure.datasheet import at_point, corner_range, noise_figure_sweep, run_figures, sequencer_latency
from measure.records import limit_text, meets, run_figures as printed_figures, spec_rows
from measure.sequencer import COLUMNS as SEQUENCER_COLUMNS, MODES as MODE_OUTPUTS
from measure.settling import crossings, window_mean
from measure.sparams import band, edwards_sinsky_mu, lowest_mu_at, read_touchstone
from measure.spice import read_wrdata
from measure.wakeup import COLUMNS, FINAL_WINDOW, RUN_TIME, wakeup_figures
from records import CROSSINGS
from results_table import bench_sources

CONFIG = Path("signoff/cueban.toml")
DOC = Path("doc/datasheet.rst")
TYPICAL = "tt"
FREQUENCY = 1.4e9  # Hz
SWEEP = (0.1e9, 20e9)  # Hz, the rf testbench's .sp
STABILITY_BAND = (0.1e9, 10e9)  # Hz, the rows on K and mu
MU_BAND = (1e9, 20e9)  # Hz, the mu_band rows
MU_FLOOR = 1e-5  # lowest mu less 1 that the log axis shows
NOISE_SWEEP = (0.8e9, 2.0e9)  # Hz, the rf testbench's .noise
WAKEUP_CORNER = "ss_cold"
WAKEUP_WINDOW = (-0.5e-6, 5e-6)  # s from PD falling
LATENCY_CORNER = "ss_cold"
SEQUENCER_RUN = 9e-6  # s, the sequencer testbench's transient
SIZE = (6, 3.5)  # in
DPI = 100
WIDTH = 105  # characters of prose
COLOURS = ["black", "tab:blue", "tab:cyan", "tab:red", "tab:orange"]
BLOCKS = {"core": "core", "attenuator": "attenuator", "iref": "reference", "supply_filter": "supply filter",
          "sequencer": "sequencer"}
RECORDED = {"rf_both": "make both", "sequencer": "make latency"}  # benches that signoff run leaves out
OUTPUTS = {"v(ref_en)": "REF_EN", "v(bias_en)": "BIAS_EN", "v(ready)": "READY", "v(gain_sel)": "GAIN_SEL",
           "v(power_sel)": "POWER_SEL"}
PINS = {"v(low_gain)": "LOW_GAIN", "v(low_power)": "LOW_POWER"}
DRAWN = {"cueban_core": "core", "cueban_attenuator": "attenuator"}


@dataclass
class Quantity:
    bench: str
    figure: str
    parameter: str
    conditions: str
    unit: str
    form: str
    scale: float = 1.0


# TABLES
CHARACTERISTICS = [
    Quantity("rf", "s21_db", "S21", "1.4 GHz, 50 ohm ports", "dB", ".2f"),
    Quantity("rf", "s11_db", "S11", "1.4 GHz", "dB", ".2f"),
    Quantity("rf", "s22_db", "S22", "1.4 GHz", "dB", ".2f"),
    Quantity("rf", "s12_db", "S12", "1.4 GHz", "dB", ".1f"),
    Quantity("rf", "nf_db", "Noise figure", "1.4 GHz, 290 K source, from .noise", "dB", ".2f"),
    Quantity("rf", "k_min", "Lowest Rollett K", "0.1 to 10 GHz", "", ".3f"),
    Quantity("rf", "mu_min", "Lowest mu", "0.1 to 10 GHz", "", ".4f"),
    Quantity("rf", "stability_wide", "Lowest of K and mu", "0.1 to 20 GHz", "", ".4f"),
    Quantity("rf", "mu_band", "Lowest mu", "1 to 20 GHz", "", ".4f"),
    Quantity("rf", "mu_band_ghz", "Frequency of lowest mu", "1 to 20 GHz", "GHz", ".1f"),
    Quantity("main", "gain_db", "Gain in transient", "-40 dBm at 1.4 GHz, after waking with the sequencer",
             "dB", ".2f"),
    Quantity("wakeup", "p_active_mw", "Active power", "awake, 4 MHz clock", "mW", ".4f"),
    Quantity("sleep", "i_sleep_ua", "Sleep current", "PD high, clock stopped", "nA", ".3g", 1e3),
    Quantity("bodybias", "i_block_ua", "Body-bias generator current", "IBB and its own supply", "uA", ".3f"),
    Quantity("startup", "iref_min_ua", "Lowest reference current", "after VDD ramps of 0.1 us, 10 us and 1 ms",
             "uA", ".3g"),
    Quantity("wakeup", "vwell_v", "Well bias VWELL", "settled", "V", ".3f"),
]
TIMING = [
    Quantity("wakeup", "settle_us", "Settling after PD falls", "drain current within 2%, VWELL within 10 mV",
             "us", ".2f"),
    Quantity("wakeup", "current_settle_us", "Gate settling", "drain current within 2% of final", "us", ".2f"),
    Quantity("wakeup", "well_settle_us", "VWELL settling", "within 10 mV of final", "us", ".2f"),
    Quantity("wakeup", "t_ready_us", "READY delay", "PD falling 1 ns after a rising CLK edge", "us", ".3f"),
    Quantity("wakeup", "ready_margin_ns", "READY after settling", "READY delay less settling", "ns", ".0f"),
    Quantity("interrupt", "settle_us", "Settling after an interrupted wake-up",
             "from the second fall of PD, raised 1 us into the first wake-up", "us", ".2f"),
    Quantity("interrupt", "ready_max_v", "Highest READY in an interrupted wake-up", "until the second fall of PD",
             "mV", ".2g", 1e3),
    Quantity("sleep", "ready_max_v", "Highest READY in power-up and sleep", "VDD ramp of 2 us with PD high", "mV",
             ".2g", 1e3),
]


def mode_quantities(rf, power):
    return [
        Quantity(rf, "s21_db", "S21", "1.4 GHz, 50 ohm ports", "dB", ".2f"),
        Quantity(rf, "s11_db", "S11", "1.4 GHz", "dB", ".2f"),
        Quantity(rf, "s22_db", "S22", "1.4 GHz", "dB", ".2f"),
        Quantity(rf, "nf_db", "Noise figure", "1.4 GHz, 290 K source, from .noise", "dB", ".2f"),
        Quantity(rf, "stability_wide", "Lowest of K and mu", "0.1 to 20 GHz", "", ".4f"),
        Quantity(rf, "mu_band", "Lowest mu", "1 to 20 GHz", "", ".4f"),
        Quantity(rf, "mu_band_ghz", "Frequency of lowest mu", "1 to 20 GHz", "GHz", ".1f"),
        power,
    ]


MODE_BENCHES = {"high gain": "rf", "low power": "rf_lowpower", "low gain": "rf_lowgain",
                "low gain, low power": "rf_both"}
MODE_POWER = {
    "high gain": Quantity("wakeup", "p_active_mw", "Active power", "awake, 4 MHz clock", "mW", ".4f"),
    "low power": Quantity("wakeup_lowpower", "p_active_mw", "Active power", "awake, 4 MHz clock", "mW", ".4f"),
    "low gain": Quantity("modes", "p_low_gain_rise_mw", "Active power", "awake after LOW_GAIN rises, 4 MHz clock",
                         "mW", ".4f"),
    "low gain, low power": Quantity("rf_both", "power_mw", "Active power",
                                    "operating point of the analog macro, without the sequencer", "mW", ".4f"),
}
MODES = {mode: mode_quantities(bench, MODE_POWER[mode]) for mode, bench in MODE_BENCHES.items()}
COMPRESSION = [
    Quantity("compression", "highgain_gain_db", "Tone gain in high gain", "-30 dBm", "dB", ".2f"),
    Quantity("compression", "highgain_compression_db", "Compression in high gain",
             "gain at -30 dBm less gain at -20 dBm", "dB", ".2f"),
    Quantity("compression", "highgain_p1db_dbm", "Input 1 dB compression point in high gain",
             "gain 1 dB below its value at -30 dBm", "dBm", ".1f"),
    Quantity("compression", "lowgain_gain_db", "Tone gain in low gain", "-30 dBm", "dB", ".2f"),
    Quantity("compression", "lowgain_compression_db", "Compression in low gain",
             "gain at -30 dBm less gain at -10 dBm", "dB", ".2f"),
]
CHANGES = {
    "low_power_rise": ("LOW_POWER rises", "awake in high gain, pin 10 ns before a rising edge"),
    "low_power_fall": ("LOW_POWER falls", "awake in low power, pin 10 ns before a rising edge"),
    "low_gain_rise": ("LOW_GAIN rises", "awake in high gain, pin 10 ns before a rising edge"),
}
MODE_CHANGES = [
    *[Quantity("modes", f"settle_{name}_us", f"Settling after {change}", conditions, "us", ".2f")
      for name, (change, conditions) in CHANGES.items()],
    Quantity("modes", "settle_wake_us", "Settling after a wake-up into low power",
             "LOW_POWER raised while PD is high, PD falling 1 ns after a rising edge", "us", ".2f"),
    Quantity("modes", "settle_us", "Longest settling", "of the four above", "us", ".2f"),
    *[Quantity("modes", f"margin_{name}_ns", f"READY after settling, {change}", "READY's rise less settling", "ns",
               ".0f") for name, (change, _) in CHANGES.items()],
    Quantity("modes", "margin_wake_ns", "READY after settling, wake-up into low power", "READY's rise less settling",
             "ns", ".0f"),
    Quantity("modes", "ready_margin_ns", "Least READY after settling", "of the four above", "ns", ".0f"),
    Quantity("modes", "ready_max_v", "Highest READY after a change",
             "from 100 ns after the fourth rising edge after it until the edge that raises READY", "mV", ".2g", 1e3),
]
MODEL = [
    Quantity("model", "s21_db", "S21 of the model", "1.4 GHz, 50 ohm ports", "dB", ".2f"),
    Quantity("model", "s21_error_db", "Model against transistors", "S21 at 1.4 GHz", "dB", ".3f"),
    Quantity("model", "iip3_dbm", "IIP3 of the model", "tones of -40 dBm each at 1400 and 1401 MHz", "dBm", ".1f"),
]
FLOW = [
    Quantity("flow", "route_violations", "Route violations", "after detailed routing", "", ".0f"),
    Quantity("flow", "setup_slack_ns", "Worst setup slack", "ss_n40C_1v28 and ff_n40C_1v95, 5% derate", "ns", ".3f"),
    Quantity("flow", "hold_slack_ns", "Worst hold slack", "ss_n40C_1v28 and ff_n40C_1v95, 5% derate", "ns", ".3f"),
]
MISMATCH = {
    "rf.s21_db": Quantity("rf", "s21_db", "S21", "", "dB", ".2f"),
    "wakeup.p_active_mw": Quantity("wakeup", "p_active_mw", "Active power", "", "mW", ".3f"),
    "wakeup.vwell_v": Quantity("wakeup", "vwell_v", "Well bias VWELL", "", "V", ".3f"),
    "sequencer.worst_offset": Quantity("sequencer", "worst_offset", "Sequencer step offset from its clock edge",
                                       "", "periods", ".3f"),
}


def paragraph(text, indent=""):
    return textwrap.fill(text, WIDTH, initial_indent=indent, subsequent_indent=indent, break_on_hyphens=False)


def series(items):
    return " and ".join([", ".join(items[:-1]), items[-1]] if len(items) > 1 else items)


def markers(name):
    return f".. datasheet {name}: begin", f".. datasheet {name}: end"


def replace_block(text, name, body):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise MeasureError(f"the datasheet has no single pair of markers for {name}")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    return f"{head}{begin}\n\n{body.rstrip()}\n\n{end}{tail}"


def simple_table(header, rows):
    # A reStructuredText simple table reads a blank first cell as a continuation line.
    if any(not row[0] for row in rows):
        raise MeasureError("a table row has an empty first cell")
    widths = [max(len(line[column]) for line in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule])


def number(quantity, value):
    return format(value * quantity.scale, quantity.form)


def limits(quantity, rows, sampled=False):
    rows = [row for row in rows
            if row["figure"] == f"{quantity.bench}.{quantity.figure}" and bool(row.get("samples")) == sampled]
    everywhere = [(row.get("min"), row.get("max"), row.get("stretch")) for row in rows if not row.get("corners")]
    parts = []
    for row in rows:
        if row.get("corners") and (row.get("min"), row.get("max"), row.get("stretch")) in everywhere:
            continue
        text = limit_text({key: row[key] * quantity.scale for key in ("min", "max") if key in row})
        if row.get("corners") and not sampled:
            text += f" at {', '.join(row['corners'])}"
        parts.append(f"{text} (stretch)" if row.get("stretch") else text)
    return ", ".join(parts)


def source_text(sources):
    # coils are lumped models in every bench and are stated once in the document
    kinds = dict(item.split(" ", 1) for item in sources.split(", ") if " " in item)
    words = [f"{kinds[block]} {name}" for block, name in BLOCKS.items() if block in kinds]
    return ", ".join(words) if words else "no block"


# RUNS
@dataclass
class Run:
    folder: Path
    description: str

    def corner(self, bench, corner):
        folder = self.folder / "spec" / bench / corner
        if not folder.is_dir():
            raise MeasureError(f"{folder} is missing, so {bench} did not run at {corner}")
        return folder


def stamp(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return f"{datetime.fromtimestamp(path.stat().st_mtime, timezone.utc):%Y-%m-%d %H:%M} UTC"


def ended_time(text):
    try:
        when = datetime.strptime(text, "%Y-%m-%d %H:%M")
    except ValueError:
        raise MeasureError(f"--ended takes a time as YYYY-MM-DD HH:MM in UTC, not {text!r}") from None
    return f"{when:%Y-%m-%d %H:%M} UTC"


def signoff_run(folder, config, ended=None):
    try:
        report = json.loads((folder / "report.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MeasureError(f"{folder}/report.json cannot be read: {error}") from None
    if report.get("verdict") not in ("PASS", "OPEN", "FAIL", "PARTIAL"):
        raise MeasureError(f"{folder}/report.json has no verdict")
    # A copied run folder carries the time of the copy, which --ended replaces with the run's own.
    when = ended_time(ended) if ended else stamp(folder / "report.json")
    return Run(folder, f"``signoff run {config}`` of {when}, which ended SIGNOFF {report['verdict']}")


def bench_run(folder, bench, corners):
    when = stamp(folder / "spec" / "values.csv")
    ran = [corner for corner in corners if (folder / "spec" / bench / corner).is_dir()]
    if not ran:
        raise MeasureError(f"{folder} holds no run of {bench} at any corner of the configuration")
    return Run(folder, f"the ``signoff sim`` run of {bench} in ``{folder}`` of {when}, at {series(ran)}")


def corner_settings(config):
    settings = tomllib.loads(Path(config).read_text())
    includes = settings.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += corner_settings(include)
    return corners + settings.get("corner", [])


def crossing_figures(folder, benches):
    # figures as signoff printed them, which the Crossings record also reads
    figures, logs = {}, []
    for bench in benches:
        runs = {name: folder / f"{bench}.{name}" for name in CROSSINGS}
        present = [name for name, run in runs.items() if run.is_dir()]
        if present and len(present) < len(runs):
            missing = ", ".join(name for name in runs if name not in present)
            raise MeasureError(f"{folder} has {bench} at some crossings but not at {missing}")
        if present:
            figures[bench] = {name: printed_figures(run, bench, name, 0)[0] for name, run in runs.items()}
            logs += [run / "sim.log" for run in runs.values()]
    if not figures:
        raise MeasureError(f"{folder} holds no crossing runs")
    first, *_, last = sorted(datetime.fromtimestamp(log.stat().st_mtime, timezone.utc) for log in logs)
    ended = (f"on {first:%Y-%m-%d} between {first:%H:%M} and {last:%H:%M} UTC" if first.date() == last.date()
             else f"between {first:%Y-%m-%d %H:%M} and {last:%Y-%m-%d %H:%M} UTC")
    return figures, f"the ``make crossings`` runs in ``{folder}``, which ended {ended}"


@dataclass
class Datasheet:
    main: Run
    runs: dict
    corners: dict
    rows: list
    sources: dict
    crossings: dict
    crossing_runs: str

    def run(self, bench):
        return self.runs.get(bench, self.main)

    def values(self, quantity):
        run = self.run(quantity.bench)
        values = {corner: run_figures(run.corner(quantity.bench, corner), [quantity.figure])[quantity.figure]
                  for corner in self.corners}
        for crossing, figures in self.crossings.get(quantity.bench, {}).items():
            if quantity.figure not in figures:
                raise MeasureError(f"{quantity.bench} printed no {quantity.figure} at {crossing}")
            values[crossing] = figures[quantity.figure]
        return values

    def extremes(self, benches):
        crossed = sorted(set(benches) & set(self.crossings))
        where = f"the corners {', '.join(self.corners)}"
        if not crossed:
            return f"Min and Max are the extremes over {where}, and no crossing is included"
        return (f"Min and Max are the extremes over {where} and, for the {series(crossed)} testbenches, the "
                f"{len(CROSSINGS)} crossings of the Crossings record, from {self.crossing_runs}")

    def source(self, bench):
        if bench not in self.sources:
            raise MeasureError(f"the configuration has no deck for {bench}, so its netlists are not known")
        if bench == "model":
            return f"model, with parameters from the {source_text(self.sources[bench])}"
        return source_text(self.sources[bench])

    def condition(self, corner):
        settings = self.corners[corner]
        return f"{corner} ({settings['vdd']:.1f} V, {settings['temp']:g} C)"

    def provenance(self, benches):
        text = f"Generated by ``scripts/datasheet.py`` from {self.main.description}."
        for bench in sorted(set(benches) & set(self.runs)):
            instead = " instead" if (self.main.folder / "spec" / bench).is_dir() else ""
            text += f" The {bench} testbench's figures come from {self.runs[bench].description}{instead}."
        return text


def outside_notes(quantity, rows, values):
    # a row stated at some corners only says nothing of the others, so the datasheet names any that miss it
    notes = []
    for row in rows:
        if row["figure"] != f"{quantity.bench}.{quantity.figure}" or row.get("samples") or not row.get("corners"):
            continue
        missed = [corner for corner, value in values.items() if corner not in row["corners"] and not meets(row, value)]
        if missed:
            side = "below" if "min" in row else "above"
            limit = format(row.get("min", row.get("max")) * quantity.scale, "g")
            where = series([f"{corner} ({number(quantity, values[corner])} {quantity.unit})" for corner in missed])
            notes.append(f"{quantity.parameter} is stated at {', '.join(row['corners'])} only, and elsewhere it is "
                         f"{side} {limit} {quantity.unit} at {where}.")
    return notes


def range_row(sheet, quantity):
    values = sheet.values(quantity)
    (low_corner, low), typical, (high_corner, high) = corner_range(values, TYPICAL)
    row = [quantity.parameter, quantity.conditions, f"{number(quantity, low)} ({low_corner})",
           number(quantity, typical), f"{number(quantity, high)} ({high_corner})", quantity.unit,
           limits(quantity, sheet.rows), sheet.source(quantity.bench)]
    return row, values


def range_text(sheet, benches, what=""):
    sentences = [sheet.provenance(benches), what,
                 f"{sheet.extremes(benches)}. Each is given with its corner or crossing, and Typ is the value at "
                 f"{TYPICAL}.", "Source gives the netlists that the figure's testbench simulated."]
    return paragraph(" ".join(sentence for sentence in sentences if sentence))


def characteristics_block(sheet, quantities, what=""):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    rows, notes = [], []
    for quantity in quantities:
        row, values = range_row(sheet, quantity)
        rows.append(row)
        notes += outside_notes(quantity, sheet.rows, values)
    text = range_text(sheet, [quantity.bench for quantity in quantities], what)
    return "\n\n".join([text, simple_table(header, rows), *map(paragraph, notes)])


def modes_block(sheet):
    header = ["Mode", "Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source"]
    rows, notes, benches, left_out = [], [], [], []
    for mode, quantities in MODES.items():
        missing = sorted({quantity.bench for quantity in quantities if quantity.bench in RECORDED
                          and quantity.bench not in sheet.runs})
        if missing:
            left_out.append(f"The {mode} rows need the recorded run that ``{RECORDED[missing[0]]}`` makes, which "
                            f"was not given, so they are left out.")
            continue
        for quantity in quantities:
            row, values = range_row(sheet, quantity)
            rows.append([mode, *row])
            notes += outside_notes(replace(quantity, parameter=f"{quantity.parameter} in {mode}"), sheet.rows,
                                   values)
            benches.append(quantity.bench)
    text = range_text(sheet, benches, " ".join(left_out))
    return "\n\n".join([text, simple_table(header, rows), *map(paragraph, notes)])


def latency_block(sheet):
    if "sequencer" not in sheet.runs:
        return paragraph(f"Generated by ``scripts/datasheet.py``. This table needs the recorded run of the sequencer "
                         f"testbench at {LATENCY_CORNER} that ``{RECORDED['sequencer']}`` makes, which was not "
                         f"given, so it is left out.")
    run = sheet.runs["sequencer"]
    path = run.corner("sequencer", LATENCY_CORNER) / "sequencer.txt"
    table = read_wrdata(path, SEQUENCER_COLUMNS, scale="time", stop=SEQUENCER_RUN)
    wakeups = sequencer_latency(table, OUTPUTS)
    level = float(np.median(table["v(vdd)"])) / 2

    # PD PHASES
    phases, falls, quiet, changes = [], [], [], []
    for wakeup in wakeups:
        late = wakeup["after_edge"] < wakeup["before_edge"]
        phase = "late" if late else "early"
        phases.append(phase)
        falls.append(f"in the {phase}-phase wake-up PD falls "
                     + (f"{wakeup['after_edge'] * 1e9:.1f} ns after a rising clock edge" if late
                        else f"{wakeup['before_edge'] * 1e9:.1f} ns before one"))
        # a mode output stays low only where its pin is low throughout the wake-up
        for name, steps in wakeup["steps"].items():
            pin = MODE_OUTPUTS.get(name)
            if steps:
                continue
            if pin is None or wakeup["pins"][pin] or np.interp(wakeup["start"], table["time"], table[pin]) > level:
                raise MeasureError(f"{OUTPUTS[name]} stays low in the {phase}-phase wake-up of {path}")
            quiet.append(f"{OUTPUTS[name]} stays low in the {phase}-phase wake-up, in which {PINS[pin]} is low.")
        for output, pin in MODE_OUTPUTS.items():
            for change in wakeup["pins"][pin]:
                changes.append(mode_change_text(wakeup, phase, output, pin, change, path))

    # TABLE
    header = ["Output"]
    for phase in phases:
        header += [f"{phase.capitalize()} phase edge", f"{phase.capitalize()} phase delay (ns)"]
    rows = []
    for name, output in OUTPUTS.items():
        row = [output]
        for wakeup in wakeups:
            steps = wakeup["steps"][name]
            row += ["stays low", ""] if not steps else [str(steps[0]["edge"]), f"{steps[0]['delay'] * 1e9:.1f}"]
        rows.append(row)

    # READY
    ready = [wakeup["steps"]["v(ready)"][0] for wakeup in wakeups]
    if len({step["edge"] for step in ready}) == 1:
        every = "both wake-ups" if len(ready) == 2 else "every wake-up"
        edges = f"on rising edge {ready[0]['edge']} after PD falls in {every}"
    else:
        edges = "on rising edge " + series([f"{step['edge']} in the {phase}-phase wake-up"
                                            for step, phase in zip(ready, phases)])
    times = [f"{step['since_pd'] * 1e6:.2f} us in the {phase}-phase one" for step, phase in zip(ready, phases)]
    since = series([times[0].replace(" us ", " us after PD falls ", 1), *times[1:]])
    sentences = [f"Generated by ``scripts/datasheet.py`` from {run.description}.",
                 f"The sequencer testbench runs the {sheet.source('sequencer')} alone with its macro loads, from an "
                 f"ideal supply without the macro's supply filter, at {sheet.condition(LATENCY_CORNER)}, and "
                 f"{series(falls)}.",
                 "Edge counts the rising clock edges after PD falls, and the delay runs from that edge to the "
                 "output's first rise, all read at half the supply.",
                 *quiet, f"READY first rises {edges}, {since}.", *changes,
                 "In the macro, behind its supply filter, every output comes later after its edge than the table "
                 "gives."]
    text = " ".join(sentences)
    return f"{paragraph(text.strip())}\n\n{simple_table(header, rows)}"


def mode_change_text(wakeup, phase, output, pin, change, path):
    moved = "rises" if change["rising"] else "falls"
    follows = [step for step in wakeup["steps"][output] if step["at"] > change["at"]]
    if not follows:
        raise MeasureError(f"{OUTPUTS[output]} does not follow {PINS[pin]} in the {phase}-phase wake-up of {path}")
    text = (f"In the {phase}-phase wake-up {PINS[pin]} {moved} {change['delay'] * 1e9:.1f} ns after rising edge "
            f"{change['edge']}, and {OUTPUTS[output]} follows on edge {follows[0]['edge']}, "
            f"{follows[0]['delay'] * 1e9:.1f} ns after it.")
    ready = [step for step in wakeup["steps"]["v(ready)"] if step["at"] > change["at"]]
    if ready:
        steps = [f"{'rises' if step['rising'] else 'falls'} on edge {step['edge']}, {step['delay'] * 1e9:.1f} ns "
                 f"after it" for step in ready]
        text += (f" READY {series(steps)}, {(ready[-1]['at'] - change['at']) * 1e6:.2f} us after "
                 f"{PINS[pin]} {'rose' if change['rising'] else 'fell'}.")
    return text


def flow_block(sheet):
    # The flow bench has no corners of its own: the flow times the kit's slow and fast Liberty.
    folder = sheet.run("flow").corner("flow", TYPICAL)
    values = run_figures(folder, [quantity.figure for quantity in FLOW])
    # Its rows sit at tt only because the flow has no corner of signoff's, so the limit is given without one.
    rows = [[quantity.parameter, quantity.conditions, number(quantity, values[quantity.figure]), quantity.unit,
             ", ".join(limit_text(row) for row in sheet.rows if row["figure"] == f"flow.{quantity.figure}")]
            for quantity in FLOW]
    text = (f"{sheet.provenance(['flow'])} The flow bench reads the stock flow's route report and times its final "
            f"netlist with its parasitics in OpenSTA, one Liberty at a time.")
    return f"{paragraph(text)}\n\n{simple_table(['Parameter', 'Conditions', 'Value', 'Unit', 'Limit'], rows)}"


def mismatch_block(sheet):
    values = read_values(sheet.main.folder / "spec" / "values.csv")
    rows = []
    for row in sheet.rows:
        if not row.get("samples") or row["figure"] not in MISMATCH:
            continue
        quantity = MISMATCH[row["figure"]]
        if row["name"] not in values:
            raise MeasureError(f"the run has no values of {row['name']}")
        samples = values[row["name"]]
        (_, low), (_, high) = worst_corner("min", samples), worst_corner("max", samples)
        rows.append([quantity.parameter, str(len(samples)), number(quantity, low), number(quantity, high),
                     quantity.unit, limits(quantity, [row], sampled=True), sheet.source(quantity.bench)])
    if not rows:
        raise MeasureError("the configuration has no mismatch rows that the datasheet gives")
    header = ["Parameter", "Samples", "Least", "Greatest", "Unit", "Limit", "Source"]
    text = (f"Generated by ``scripts/datasheet.py`` from {sheet.main.description}. Each figure is taken over "
            f"fixed mismatch seeds at {TYPICAL}.")
    return f"{paragraph(text)}\n\n{simple_table(header, rows)}"


def drawn_size(path, what):
    if not path.is_file():
        raise MeasureError(f"{path} is missing, so the run extracted no {what}")
    cells = gdstk.read_gds(str(path)).top_level()
    if len(cells) != 1 or cells[0].bounding_box() is None:
        raise MeasureError(f"{path} does not hold one drawn top cell")
    (left, bottom), (right, top) = cells[0].bounding_box()
    return right - left, top - bottom


def area_block(sheet):
    sentences = [f"Generated by ``scripts/datasheet.py`` from the GDS of each drawn cell as extracted in "
                 f"{sheet.main.description}."]
    for cell, what in DRAWN.items():
        width, height = drawn_size(sheet.main.folder / "cells" / cell / "flat.gds", what)
        sentences.append(f"The drawn {what} ``{cell}`` is {width:.1f} um wide and {height:.1f} um high, "
                         f"{width * height:,.0f} um² in all.")
    return paragraph(" ".join(sentences))


# PLOTS
def new_figure(rows=1, columns=1, size=SIZE, **options):
    figure = Figure(figsize=size, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, columns, squeeze=False, **options)
    return figure, axes


def frequency_axis(axes):
    axes.set_xscale("log")
    axes.set_xlim(SWEEP[0] / 1e9, SWEEP[1] / 1e9)
    axes.set_xticks([0.1, 1, 10, 20], ["0.1", "1", "10", "20"])
    axes.minorticks_off()


def style(axes, xlabel, ylabel):
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.5)


def span(band):
    return f"{band[0] / 1e9:g} to {band[1] / 1e9:g} GHz"


def networks(sheet, bench="rf"):
    run = sheet.run(bench)
    return {corner: read_touchstone(run.corner(bench, corner) / "rf.s2p", *SWEEP) for corner in sheet.corners}


def plot_sparameters(sheet):
    figure, axes = new_figure(1, 3, sharex=True)
    for (corner, network), colour in zip(networks(sheet).items(), COLOURS):
        for panel, (row, column) in zip(axes[0], [(1, 0), (0, 0), (1, 1)]):
            panel.plot(network.f / 1e9, network.s_db[:, row, column], color=colour, linewidth=1, label=corner)
    for panel, name in zip(axes[0], ["S21", "S11", "S22"]):
        frequency_axis(panel)
        panel.axvline(FREQUENCY / 1e9, color="grey", linestyle=":", linewidth=0.8)
        panel.set_title(name, fontsize=9)
        style(panel, "frequency (GHz)", "dB" if name == "S21" else "")
    axes[0][0].legend(fontsize=6, frameon=False)
    figure.tight_layout()
    return figure, (f"S21, S11 and S22 in high gain from {span(SWEEP)} at every corner between 50 ohm ports, from "
                    f"the rf testbench ({sheet.source('rf')}). The dotted line marks 1.4 GHz.")


def plot_noise_figure(sheet):
    run = sheet.run("rf")
    figure, axes = new_figure()
    panel = axes[0][0]
    for corner, colour in zip(sheet.corners, COLOURS):
        frequency, noise_figure = noise_figure_sweep(run.corner("rf", corner) / "noise.txt", *NOISE_SWEEP)
        panel.plot(frequency / 1e9, noise_figure, color=colour, linewidth=1, label=corner)
        panel.plot(FREQUENCY / 1e9, at_point(frequency, noise_figure, FREQUENCY), "o", color=colour, markersize=3)
    limit = [row["max"] for row in sheet.rows if row["figure"] == "rf.nf_db" and not row.get("corners")]
    for value in limit:
        panel.axhline(value, color="grey", linestyle="--", linewidth=0.8)
    panel.set_xlim(NOISE_SWEEP[0] / 1e9, NOISE_SWEEP[1] / 1e9)
    panel.set_ylim(bottom=0)
    style(panel, "frequency (GHz)", "noise figure (dB)")
    panel.legend(fontsize=7, frameon=False, ncols=5, loc="lower center")
    figure.tight_layout()
    return figure, (f"Noise figure for a 290 K, 50 ohm source from 0.8 to 2.0 GHz at every corner, from "
                    f"ngspice's .noise in the rf testbench ({sheet.source('rf')}). The dashed line is the "
                    f"specification's limit, and the dots give the noise figure at 1.4 GHz.")


def plot_stability(sheet):
    figure, axes = new_figure(1, 2, sharex=True)
    for (corner, network), colour in zip(networks(sheet).items(), COLOURS):
        axes[0][0].plot(network.f / 1e9, network.stability, color=colour, linewidth=1, label=corner)
        axes[0][1].plot(network.f / 1e9, edwards_sinsky_mu(network.s), color=colour, linewidth=1, label=corner)
    for panel, name in zip(axes[0], ["Rollett K", "Edwards and Sinsky mu"]):
        frequency_axis(panel)
        panel.axvspan(STABILITY_BAND[0] / 1e9, STABILITY_BAND[1] / 1e9, color="grey", alpha=0.12, linewidth=0)
        panel.axhline(1, color="grey", linestyle="--", linewidth=0.8)
        panel.set_title(name, fontsize=9)
        style(panel, "frequency (GHz)", "")
    axes[0][0].set_yscale("log")
    axes[0][1].legend(fontsize=7, frameon=False)
    figure.tight_layout()
    band = [row["name"] for row in sheet.rows if row["figure"] in ("rf.k_min", "rf.mu_min")]
    wide = [row["name"] for row in sheet.rows if row["figure"] == "rf.stability_wide"]
    if not band or not wide:
        raise MeasureError("the configuration has no row on rf.k_min, rf.mu_min or rf.stability_wide")
    return figure, (f"Rollett K and the Edwards and Sinsky mu factor in high gain from {span(SWEEP)} at every "
                    f"corner, from the rf testbench ({sheet.source('rf')}). The shaded band, {span(STABILITY_BAND)}, "
                    f"is that of the rows {series(band)}, and {series(wide)} takes the whole sweep. The macro is "
                    f"unconditionally stable where mu is above 1.")


def plot_mu_modes(sheet):
    figures = [f"{bench}.mu_band" for bench in MODE_BENCHES.values()]
    rows = [row["name"] for row in sheet.rows if row["figure"] in figures]
    if not rows:
        raise MeasureError("the configuration has no row on the lowest mu from 1 to 20 GHz")
    figure, axes = new_figure(2, 2, size=(6, 5), sharey=True)
    shown, sources, unstable, left_out = [], {}, [], []
    for panel, (mode, bench) in zip(axes.flat, MODE_BENCHES.items()):
        panel.set_title(f"{mode} ({bench})", fontsize=9)
        if bench in RECORDED and bench not in sheet.runs:
            panel.axis("off")
            panel.text(0.5, 0.5, f"no run of {bench} given", ha="center", va="center", fontsize=8,
                       transform=panel.transAxes)
            left_out.append(f"The {mode} panel needs the recorded run that ``{RECORDED[bench]}`` makes, which was "
                            f"not given, so it is left empty.")
            continue

        for (corner, network), colour in zip(networks(sheet, bench).items(), COLOURS):
            margin = edwards_sinsky_mu(network.s) - 1
            if not np.all(np.isfinite(margin)):
                raise MeasureError(f"mu is undefined in the {bench} testbench at {corner}")
            if np.any(margin <= 0):
                unstable.append(f"{mode} at {corner}")
            # Values under the floor would drop off a log axis, so they are drawn on it as crosses.
            below = margin < MU_FLOOR
            panel.plot(network.f / 1e9, np.maximum(margin, MU_FLOOR), color=colour, linewidth=1, label=corner)
            panel.plot(network.f[below] / 1e9, np.full(np.count_nonzero(below), MU_FLOOR), "x", color=colour,
                       markersize=3)
            lowest, frequency = lowest_mu_at(band(network, *MU_BAND))
            panel.plot(frequency / 1e9, max(lowest - 1, MU_FLOOR), "o", color=colour, markersize=3)

        frequency_axis(panel)
        panel.set_yscale("log")
        panel.set_ylim(bottom=MU_FLOOR)
        panel.axvspan(MU_BAND[0] / 1e9, MU_BAND[1] / 1e9, color="grey", alpha=0.12, linewidth=0)
        style(panel, "frequency (GHz)", "mu - 1")
        shown.append(mode)
        sources.setdefault(sheet.source(bench), []).append(bench)
    axes[0][0].legend(fontsize=6, frameon=False)
    figure.tight_layout()

    if len(sources) == 1:
        source = next(iter(sources))
    else:
        source = series([f"{text} in {series(benches)}" for text, benches in sources.items()])
    sentences = [f"The Edwards and Sinsky mu factor less 1 in {series(shown)} from {span(SWEEP)} at every corner, "
                 f"from the {series([MODE_BENCHES[mode] for mode in shown])} testbenches ({source}). The shaded band, "
                 f"{span(MU_BAND)}, is that of the rows {series(rows)}, and the dots mark each corner's lowest mu in "
                 f"it. The macro is unconditionally stable where mu is above 1. A value of mu less 1 below "
                 f"{np.format_float_scientific(MU_FLOOR, trim='-', exp_digits=1)}, which takes in mu at or below 1, "
                 f"is drawn as a cross on the bottom edge."]
    if unstable:
        sentences.append(f"The macro is not unconditionally stable in {series(unstable)}, where mu reaches 1 or "
                         f"less.")
    return figure, " ".join(sentences + left_out)


def plot_wakeup(sheet):
    folder = sheet.run("wakeup").corner("wakeup", WAKEUP_CORNER)
    table = read_wrdata(folder / "wakeup.txt", COLUMNS, scale="time", stop=RUN_TIME)
    figures = wakeup_figures(table)
    time = table["time"]
    since = (time - crossings(time, table["v(pd)"], table["v(vdd)"] / 2, rising=False)[0]) * 1e6
    shown = (since >= WAKEUP_WINDOW[0] * 1e6) & (since <= WAKEUP_WINDOW[1] * 1e6)
    current = 100 * table["isense"] / window_mean(time, table["isense"], FINAL_WINDOW)

    figure, axes = new_figure(3, 1, sharex=True)
    traces = [(current, "drain current\n(% of final)"), (table["vwell"], "VWELL (V)"),
              (table["v(ready)"], "PD, READY (V)")]
    for panel, (values, label) in zip(axes[:, 0], traces):
        panel.plot(since[shown], values[shown], color="black", linewidth=1)
        panel.axvline(figures["settle_us"], color="tab:blue", linestyle="--", linewidth=0.8)
        panel.axvline(figures["t_ready_us"], color="tab:red", linestyle=":", linewidth=0.8)
        style(panel, "", label)
    axes[2][0].plot(since[shown], table["v(pd)"][shown], color="grey", linewidth=0.8)
    axes[2][0].set_xlabel("time after PD falls (us)", fontsize=8)
    axes[0][0].text(figures["settle_us"], 50, f" settled {figures['settle_us']:.2f} us", fontsize=7,
                    color="tab:blue")
    axes[2][0].text(figures["t_ready_us"], 0.5 * float(np.max(table["v(vdd)"])),
                    f" READY {figures['t_ready_us']:.2f} us", fontsize=7, color="tab:red")
    figure.tight_layout(h_pad=0.3)
    return figure, (f"Wake-up at {sheet.condition(WAKEUP_CORNER)} with PD falling 1 ns after a rising clock edge, "
                    f"from the wakeup testbench ({sheet.source('wakeup')}). The input device's drain current is "
                    f"within 2% of final and VWELL within 10 mV of final {figures['settle_us']:.2f} us after PD "
                    f"falls (dashed), and READY rises at {figures['t_ready_us']:.2f} us (dotted). PD is drawn in "
                    f"grey.")


PLOTS = {
    "sparameters": (plot_sparameters, ["rf"]),
    "noise_figure": (plot_noise_figure, ["rf"]),
    "stability": (plot_stability, ["rf"]),
    "mu_modes": (plot_mu_modes, list(MODE_BENCHES.values())),
    "wakeup": (plot_wakeup, ["wakeup"]),
}


def figure_block(sheet, name, caption, benches):
    return f".. figure:: {name}.png\n\n{paragraph(f'{caption} {sheet.provenance(benches)}', '   ')}"


# DOCUMENT
def write_datasheet(sheet, doc):
    text = doc.read_text()
    text = replace_block(text, "characteristics", characteristics_block(sheet, CHARACTERISTICS))
    text = replace_block(text, "timing", characteristics_block(
        sheet, TIMING, "PD falls 1 ns after a rising clock edge, the latest phase."))
    text = replace_block(text, "modes", modes_block(sheet))
    text = replace_block(text, "compression", characteristics_block(
        sheet, COMPRESSION, "Each figure comes from single tones at 1.4 GHz from 50 ohm into 50 ohm on the analog "
        "macro, read over whole periods from 20 to 30 ns, and each input level is the available power. The 1 dB "
        "point is interpolated between the tones of -30, -24, -20 and -16 dBm."))
    text = replace_block(text, "mode_changes", characteristics_block(
        sheet, MODE_CHANGES, "Settling runs from the pin's change, or from PD's fall, until the input device's "
        "drain current is within 2% and VWELL within 10 mV of final."))
    text = replace_block(text, "latency", latency_block(sheet))
    text = replace_block(text, "model", characteristics_block(
        sheet, MODEL, "The model bench makes the model's parameters afresh at each corner."))
    text = replace_block(text, "flow", flow_block(sheet))
    text = replace_block(text, "mismatch", mismatch_block(sheet))
    text = replace_block(text, "area", area_block(sheet))
    figures = {}
    for name, (plot, benches) in PLOTS.items():
        figures[name], caption = plot(sheet)
        text = replace_block(text, name, figure_block(sheet, name, caption, benches))

    for name, figure in figures.items():
        figure.savefig(doc.parent / f"{name}.png", dpi=DPI)
    doc.write_text(text)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of a signoff run of the configuration")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--doc", type=Path, default=DOC)
    parser.add_argument("--bench-run", action="append", default=[], metavar="BENCH=FOLDER",
                        help="take one testbench from a signoff sim folder instead")
    parser.add_argument("--crossings", type=Path, help="folder of the make crossings runs, to take in their figures")
    parser.add_argument("--ended", metavar="'YYYY-MM-DD HH:MM'",
                        help="when the signoff run ended, in UTC, for a run folder copied since")
    args = parser.parse_args()

    try:
        corners = {corner["name"]: corner for corner in corner_settings(args.config)}
        runs = {}
        for item in args.bench_run:
            bench, _, folder = item.partition("=")
            if not bench or not folder:
                raise MeasureError(f"--bench-run takes BENCH=FOLDER, not {item}")
            runs[bench] = bench_run(Path(folder), bench, corners)
        if TYPICAL not in corners or WAKEUP_CORNER not in corners:
            raise MeasureError(f"{args.config} has no corner {TYPICAL} or {WAKEUP_CORNER}")
        if len(corners) > len(COLOURS):
            raise MeasureError(f"{args.config} has {len(corners)} corners, but the plots have {len(COLOURS)} colours")
        quantities = CHARACTERISTICS + TIMING + COMPRESSION + MODE_CHANGES + sum(MODES.values(), [])
        benches = sorted({quantity.bench for quantity in quantities})
        crossings, crossing_runs = crossing_figures(args.crossings, benches) if args.crossings else ({}, "")
        sheet = Datasheet(signoff_run(args.run, args.config, args.ended), runs, corners, spec_rows(args.config),
                          bench_sources(args.config), crossings, crossing_runs)
        write_datasheet(sheet, args.doc)
    except (MeasureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"datasheet.py: {error}")


if __name__ == "__main__":
    main()
