#!/usr/bin/env python3
from measure.post import emit, run, run_folder
from measure.spice import read_wrdata
from measure.wakeup import COLUMNS, interrupt_figures

RUN_TIME = 7.6e-6  # s


def main():
    table = read_wrdata(run_folder() / "interrupt.txt", COLUMNS, scale="time", stop=RUN_TIME)
    emit(interrupt_figures(table))


if __name__ == "__main__":
    run(main)
