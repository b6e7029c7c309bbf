#!/usr/bin/env python3
import subprocess

from measure import MeasureError
from measure.logic import bench_count
from measure.post import emit, run, run_folder

RTL = "rtl/cueban_sequencer.sv"
BENCHES = [
    # top, source, figure, tally
    ("cueban_sequencer_tb", "tb/cueban_sequencer_tb.sv", "failures", "checks"),
    ("cueban_sequencer_reset_tb", "tb/cueban_sequencer_reset_tb.sv", "unknown_outputs", "samples"),
]
SHOWN_LINES = 10


def tool(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]} is not on PATH") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-SHOWN_LINES:])
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}\n{tail}")
    return result.stdout


def main():
    folder = run_folder()
    figures = {}
    for top, source, figure, tally in BENCHES:
        image = folder / f"{top}.vvp"
        # The RTL has no timescale of its own and takes the bench's.
        tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), "-s", top, source, RTL],
             folder / f"{top}_compile.log")
        output = tool(["vvp", "-n", str(image)], folder / f"{top}.log")
        figures[figure] = bench_count(output, figure, tally, top)
    emit(figures)


if __name__ == "__main__":
    run(main)
