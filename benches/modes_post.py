#!/usr/bin/env python3
from measure.modes import COLUMNS, mode_figures
from measure.post import emit, run, run_folder
from measure.spice import read_wrdata

RUN_TIME = 23.5e-6  # s


def main():
    table = read_wrdata(run_folder() / "modes.txt", COLUMNS, scale="time", stop=RUN_TIME)
    emit(mode_figures(table))


if __name__ == "__main__":
    run(main)
