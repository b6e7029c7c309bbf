#!/usr/bin/env python3
from measure import noise, sparams
from measure.post import emit, run, run_folder

FREQUENCY = 1.4e9  # Hz
SWEEP_START = 0.1e9  # Hz
SWEEP_STOP = 20e9  # Hz
STABILITY_STOP = 10e9  # Hz, the band of the stability rows
MU_BAND = (1e9, 20e9)  # Hz, the band of the mu_band rows


def main():
    folder = run_folder()
    network = sparams.read_touchstone(folder / "rf.s2p", SWEEP_START, SWEEP_STOP)
    s = sparams.at_frequency(network, FREQUENCY)
    inoise = noise.read_input_noise(folder / "noise.txt", FREQUENCY)
    band = sparams.band(network, SWEEP_START, STABILITY_STOP)
    mu_band, mu_band_frequency = sparams.lowest_mu_at(sparams.band(network, *MU_BAND))

    emit({
        "s21_db": sparams.magnitude_db(s[1, 0]),
        "s11_db": sparams.magnitude_db(s[0, 0]),
        "s22_db": sparams.magnitude_db(s[1, 1]),
        "s12_db": sparams.magnitude_db(s[0, 1]),
        "k_min": sparams.lowest_k(band),
        "mu_min": sparams.lowest_mu(band),
        "stability_wide": min(sparams.lowest_k(network), sparams.lowest_mu(network)),
        "mu_band": mu_band,
        "mu_band_ghz": mu_band_frequency / 1e9,
        "nf_db": noise.noise_figure_db(inoise),
    })


if __name__ == "__main__":
    run(main)
