#!/usr/bin/env python3
import argparse
import os
import subprocess
import tomllib
from datetime import datetime, timezone
from pathlib import Path

from measure import MeasureError
from measure.loads import edge_capacitance, largest
from measure.post import emit, environment_number, run, run_folder
from measure.records import sample_figures
from measure.spice import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
BENCH = "loads"
CONFIG = "signoff/cueban.toml"
SDC = ROOT / "flow" / "loads.sdc"
SPICE = ROOT / "benches" / "sequencer_loads.sp"

# Each output is measured on its own copy of the analog macro, with the other enables as they stand when it moves.
# The copy sits on its board, because the core's drain and gate are biased only through the off-chip coils. The
# enables go straight to cueban_analog, so the charge into each pin is the load that the sequencer sees on chip.
MACRO_PINS = ["ref_en", "bias_en", "gain_sel", "power_sel"]
AWAKE = {
    "ref_en": {},
    "bias_en": {"ref_en": "vdd"},
    "gain_sel": {"ref_en": "vdd", "bias_en": "vdd"},
    "power_sel": {"ref_en": "vdd", "bias_en": "vdd"},
}
# REF_EN and BIAS_EN fall only when PD resets the sequencer, which no timing covers. After REF_EN falls, the clamp
# pulls the reference's mirror gate up for hundreds of ns and couples a slow tail of charge back into the pin.
EDGES = {"ref_en": ("rise",), "bias_en": ("rise",), "gain_sel": ("rise", "fall"), "power_sel": ("rise", "fall")}
BLOCKS = {"ref_en": "cueban_iref", "bias_en": "cueban_core", "gain_sel": "cueban_attenuator",
          "power_sel": "cueban_iref"}
NAMES = {"cueban_iref": "reference", "cueban_core": "core", "cueban_attenuator": "attenuator"}
READY_PIN = 50e-15  # F, the load that READY is specified into outside the macro

# Real gates that the sequencer bench keeps. The wiring capacitor beside them makes up the rest of each load.
BENCH_DEVICES = {
    "ref_en": """\
* The reference's enable inverter, its clamp pfet and its start-up nfet, as in the macro.
XMEP enb ref_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26    ; enable inverter, as in the reference
XMEN enb ref_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCN 0 enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42        ; clamp nfet on the inverter, gate load only
XMCP vdd ref_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42    ; clamp pfet, gate load only
XMSE 0 ref_en 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58               ; start-up enable, gate load only
""",
    "bias_en": """\
* The core's two minimum inverters, one at the gate clamp and one at the well clamp.
XMPG bias_g bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNG bias_g bias_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMPW bias_w bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMNW bias_w bias_en 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
Cbias_g bias_g 0 2f    ; gate of the 2 um clamp
Cbias_w bias_w 0 1f    ; gate of the 1 um clamp
""",
    "gain_sel": """\
* The attenuator's inverter.
XMP1 gain_b gain_sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
XMN1 gain_b gain_sel 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
""",
    "power_sel": """\
* The reference's low-power switch, its drain on VDD as it sits when on.
XMGA0 vdd power_sel vdd vdd sky130_fd_pr__pfet_01v8 w=200 nf=2 l=0.15 as=58 ad=29 ps=401.16 pd=200.58
""",
}

# EDGES
# 1 ns ramps, each followed by a window in which the charge must have settled.
RISE = 10e-9  # s
FALL = 120e-9  # s
RAMP = 1e-9  # s
WINDOW = 100e-9  # s
STOP = 225e-9  # s
STEP = 0.1e-9  # s
START = {"rise": RISE, "fall": FALL}


# MEASUREMENT
def ramp():
    return (f"pwl(0 0 {RISE:g} 0 {RISE + RAMP:g} {{vdd}} {FALL:g} {{vdd}} {FALL + RAMP:g} 0)")


def deck(header, netlist, corner):
    lines = [f"Sequencer output loads at {corner}", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'ip' / 'cueban.sp'}", "Vdd vdd 0 {vdd}", "", "* MACRO"]
    for net in MACRO_PINS:
        pins = [f"macro_{net}" if pin == net else AWAKE[net].get(pin, "0") for pin in MACRO_PINS]
        lines += [f"Xmacro_{net} vdd 0 0 rfout_{net} {' '.join(pins)} cueban_analog_board",
                  f"Rout_{net} rfout_{net} 0 50",
                  f"Vmacro_{net} macro_{net} 0 {ramp()}"]
    lines += ["", "* BENCH DEVICES"]
    for net in MACRO_PINS:
        lines += [BENCH_DEVICES[net].rstrip("\n"), f"Vbench_{net} {net} 0 {ramp()}"]
    return lines + [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP:g} {STOP:g} 0 {STEP:g}",
        "wrdata loads.txt " + " ".join(f"i(v{side}_{net})" for side in ("macro", "bench") for net in MACRO_PINS),
        ".endc",
        ".end",
        "",
    ]


def measure():
    folder = run_folder()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    vdd = environment_number("SIGNOFF_VDD")
    (folder / "loads.sp").write_text("\n".join(deck(header, netlist, os.environ.get("SIGNOFF_CORNER", "?"))))
    result = subprocess.run(["ngspice", "-b", "loads.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "loads.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise MeasureError(f"loads.sp failed: {errors[0] if errors else f'exit {result.returncode}'}")

    columns = [f"i(v{side}_{net})" for side in ("macro", "bench") for net in MACRO_PINS]
    table = read_wrdata(folder / "loads.txt", columns, scale="time", stop=STOP)
    figures = {}
    for side, suffix in (("macro", "ff"), ("bench", "bench_ff")):
        for net in MACRO_PINS:
            # The source's current is positive into its positive node, so the pin takes the opposite.
            current = -table[f"i(v{side}_{net})"]
            edges = {edge: edge_capacitance(table["time"], current, vdd, START[edge], WINDOW, edge == "rise")
                     for edge in EDGES[net]}
            figures[f"{net}_{suffix}"] = largest(edges.items()) * 1e15
    emit(figures)


# GENERATED FILES
def configuration_corners(config):
    settings = tomllib.loads((ROOT / config).read_text())
    includes = settings.get("include", [])
    corners = []
    for include in [includes] if isinstance(includes, str) else includes:
        corners += configuration_corners(include)
    return corners + [corner["name"] for corner in settings.get("corner", [])]


def block_source(folder, cell):
    if (folder / "netlists" / f"{cell}.spice").is_file():
        return "extracted"
    if (folder / "netlists" / f"{cell}.schematic.spice").is_file():
        return "schematic"
    raise MeasureError(f"{folder / 'netlists'} holds no netlist of {cell}")


def read_loads(folder, corners):
    """Each output's largest load over the corners, and the largest part of it that the bench's devices lack."""
    folder = Path(folder)
    if not corners:
        raise MeasureError("the configuration has no corners")
    figures = {}
    for corner in corners:
        path = folder / "spec" / BENCH / corner
        if not path.is_dir():
            raise MeasureError(f"{path} is missing, so the {BENCH} bench did not run at {corner}")
        figures[corner] = sample_figures(path)
        missing = [f"{net}_{suffix}" for net in MACRO_PINS for suffix in ("ff", "bench_ff")
                   if f"{net}_{suffix}" not in figures[corner]]
        if missing:
            raise MeasureError(f"the {BENCH} bench printed no {', '.join(missing)} at {corner}")

    loads = {}
    for net in MACRO_PINS:
        total = largest((corner, values[f"{net}_ff"]) for corner, values in figures.items())
        wire = largest((corner, values[f"{net}_ff"] - values[f"{net}_bench_ff"]) for corner, values in figures.items())
        if wire < 0:
            raise MeasureError(f"the bench's devices on {net} take {-wire:.3g} fF more than the macro at every "
                               f"corner, so they are not the gates that {net} drives")
        loads[net] = {"total": total * 1e-15, "wire": wire * 1e-15, "source": block_source(folder, BLOCKS[net])}
    return loads


def run_time(folder, corners):
    logs = [Path(folder) / "spec" / BENCH / corner / "command.log" for corner in corners]
    stamp = max(log.stat().st_mtime for log in logs if log.is_file())
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def source_commit(outputs):
    """The commit that the files are written at, with a note if anything but the outputs differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "an unknown commit"
    excluded = [f":!{Path(output).resolve().relative_to(ROOT)}" for output in outputs
                if Path(output).resolve().is_relative_to(ROOT)]
    changes = git("status", "--porcelain", "--untracked-files=no", "--", ".", *excluded).stdout.strip()
    return f"commit {head.stdout.strip()}{' with uncommitted changes' if changes else ''}"


def generated_line(comment, folder, when, commit, corners):
    return (f"{comment} Generated by scripts/sequencer_loads.py (make loads) from the {BENCH} bench in {folder} of "
            f"{when} at {commit}, the largest over {', '.join(corners)}. Do not edit.")


def sdc_text(loads, header):
    lines = [header]
    for net, load in loads.items():
        lines.append(f"set_load {load['total'] * 1e12:.5f} [get_ports {net.upper()}]")
    lines.append(f"set_load {READY_PIN * 1e12:.5f} [get_ports READY]")
    return "\n".join(lines) + "\n"


def spice_text(loads, header):
    lines = [header]
    for net, load in loads.items():
        lines += ["", f"* {net.upper()} LOAD", BENCH_DEVICES[net].rstrip("\n"),
                  f"C{net} {net} 0 {load['wire'] * 1e15:.2f}f    ; the {NAMES[BLOCKS[net]]} ({load['source']}) takes "
                  f"{load['total'] * 1e15:.2f} fF, the devices above the rest"]
    lines += ["", "* READY LOAD", f"Cready ready 0 {READY_PIN * 1e15:g}f    ; the pin"]
    return "\n".join(lines) + "\n"


def write(folder, config, sdc, spice):
    corners = configuration_corners(config)
    loads = read_loads(folder, corners)
    when = run_time(folder, corners)
    name = Path(folder).relative_to(ROOT) if Path(folder).resolve().is_relative_to(ROOT) else Path(folder)
    commit = source_commit([sdc, spice])
    Path(sdc).write_text(sdc_text(loads, generated_line("#", name, when, commit, corners)))
    Path(spice).write_text(spice_text(loads, generated_line("*", name, when, commit, corners)))
    for net, load in loads.items():
        print(f"{net}: {load['total'] * 1e15:.2f} fF from the {load['source']} {BLOCKS[net]}, "
              f"{load['wire'] * 1e15:.2f} fF of it beside the bench's devices")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("measure", help="run by signoff as the loads bench")
    writing = commands.add_parser("write", help="write the flow's and the sequencer bench's loads from a run")
    writing.add_argument("run", type=Path, help="the signoff sim folder of the loads bench")
    writing.add_argument("--config", default=CONFIG)
    writing.add_argument("--sdc", type=Path, default=SDC)
    writing.add_argument("--spice", type=Path, default=SPICE)
    arguments = parser.parse_args()
    if arguments.command == "measure":
        measure()
    else:
        write(arguments.run.resolve(), arguments.config, arguments.sdc, arguments.spice)


if __name__ == "__main__":
    run(main)
