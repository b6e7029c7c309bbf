#!/usr/bin/env python3
from measure.post import emit, run, run_folder
from measure.sequencer import COLUMNS, sequencer_figures
from measure.spice import read_wrdata

RUN_TIME = 9e-6  # s


def main():
    table = read_wrdata(run_folder() / "sequencer.txt", COLUMNS, scale="time", stop=RUN_TIME)
    emit(sequencer_figures(table))


if __name__ == "__main__":
    run(main)
