#!/usr/bin/env python3
import math

from measure import noise, sparams
from measure.post import emit, environment_number, run, run_folder

FREQUENCY = 1.4e9  # Hz


def main():
    folder = run_folder()
    network = sparams.read_touchstone(folder / "pad.s2p", 0.1e9, 10e9)
    loss = 1 / abs(sparams.at_frequency(network, FREQUENCY)[1, 0]) ** 2

    # A resistive pad at T has F = 1 + (L - 1) T / 290 for a 290 K source.
    temperature = environment_number("SIGNOFF_TEMP") + 273.15
    expected_db = 10 * math.log10(1 + (loss - 1) * temperature / 290)
    measured_db = noise.noise_figure_db(noise.read_input_noise(folder / "noise.txt", FREQUENCY))

    emit({
        "pad_loss_db": 10 * math.log10(loss),
        "pad_nf_db": measured_db,
        "nf_error_db": abs(measured_db - expected_db),
    })


if __name__ == "__main__":
    run(main)
