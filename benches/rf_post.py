#!/usr/bin/env python3
from measure import noise, sparams
from measure.post import emit, run, run_folder

FREQUENCY = 1.4e9  # Hz
SWEEP_START = 0.1e9  # Hz
SWEEP_STOP = 10e9  # Hz


def main():
    folder = run_folder()
    network = sparams.read_touchstone(folder / "rf.s2p", SWEEP_START, SWEEP_STOP)
    s = sparams.at_frequency(network, FREQUENCY)
    inoise = noise.read_input_noise(folder / "noise.txt", FREQUENCY)

    emit({
        "s21_db": sparams.magnitude_db(s[1, 0]),
        "s11_db": sparams.magnitude_db(s[0, 0]),
        "s22_db": sparams.magnitude_db(s[1, 1]),
        "s12_db": sparams.magnitude_db(s[0, 1]),
        "k_min": sparams.lowest_k(network),
        "mu_min": sparams.lowest_mu(network),
        "nf_db": noise.noise_figure_db(inoise),
    })


if __name__ == "__main__":
    run(main)
