#!/usr/bin/env python3
from measure.post import emit, run, run_folder
from measure.spice import read_wrdata
from measure.wakeup import COLUMNS, RUN_TIME, wakeup_figures


def main():
    table = read_wrdata(run_folder() / "wakeup.txt", COLUMNS, scale="time", stop=RUN_TIME)
    emit(wakeup_figures(table))


if __name__ == "__main__":
    run(main)
