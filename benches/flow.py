#!/usr/bin/env python3
import os
import subprocess
from pathlib import Path

from measure import MeasureError
from measure.flow import check_derate, corner_libraries, corner_slacks, route_violations, worst_slacks
from measure.post import emit, run, run_folder

RUN = Path("build/flow")
RESULTS = RUN / "results/sky130hd/cueban_sequencer/base"
REPORTS = RUN / "reports/sky130hd/cueban_sequencer/base"
LOGS = RUN / "logs/sky130hd/cueban_sequencer/base"
STA = ["sta", "-no_init", "-no_splash", "-exit", str(Path(__file__).resolve().parents[1] / "flow" / "timing.tcl")]


def read(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def corner_timing(corner, libraries, folder):
    for path in [RESULTS / "6_final.v", RESULTS / "6_final.spef", *map(Path, libraries)]:
        read(path)
    environment = os.environ | {
        "FLOW_LIBERTY": " ".join(libraries),
        "FLOW_NETLIST": str(RESULTS / "6_final.v"),
        "FLOW_SDC": str(RESULTS / "6_final.sdc"),
        "FLOW_SPEF": str(RESULTS / "6_final.spef"),
    }
    result = subprocess.run(STA, env=environment, capture_output=True, text=True)
    log = folder / f"sta_{corner}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"OpenSTA at the {corner} corner exited with {result.returncode}; see {log}")
    return corner_slacks(result.stdout)


def main():
    folder = run_folder()
    violations = route_violations(read(REPORTS / "5_route_drc.rpt"), read(LOGS / "5_2_route.log"))
    check_derate(read(RESULTS / "6_final.sdc"))

    # One corner is loaded at a time, because a session with both mixes their clock latencies.
    libraries = corner_libraries(read(LOGS / "6_report.log"))
    slacks = {corner: corner_timing(corner, files, folder) for corner, files in libraries.items()}

    emit({"route_violations": violations, **worst_slacks(slacks)})


if __name__ == "__main__":
    run(main)
