#!/usr/bin/env python3
from measure.post import emit, environment_number, run, run_folder
from measure.spice import read_wrdata
from measure.tone import gain_figures

FREQUENCY = 1.4e9  # Hz


def main():
    table = read_wrdata(run_folder() / "main.txt", ["v(src)", "v(rfout)", "v(ready)"], scale="time")
    emit(gain_figures(table, FREQUENCY, environment_number("SIGNOFF_VDD")))


if __name__ == "__main__":
    run(main)
