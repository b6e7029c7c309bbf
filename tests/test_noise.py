import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure.noise import BOLTZMANN, noise_figure_db, read_input_noise
from measure.sparams import at_frequency, read_touchstone

CASES = Path(__file__).parent / "cases"
FREQUENCY = 1.4e9


@pytest.fixture(scope="module")
def pads(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    subprocess.run(["ngspice", "-b", str(CASES / "pad.sp")], cwd=folder, check=True, capture_output=True)
    return folder


def pad_loss(folder, name):
    network = read_touchstone(folder / f"{name}.s2p", 0.1e9, 10e9)
    return 1 / abs(at_frequency(network, FREQUENCY)[1, 0]) ** 2


def test_added_noise_at_343_kelvin_is_read_for_a_290_kelvin_source():
    inoise = math.sqrt(2.467 * 4 * BOLTZMANN * 343.15 * 50)
    assert noise_figure_db(inoise) == pytest.approx(10 * math.log10(1 + 2.467 * 343.15 / 290), abs=1e-9)
    assert noise_figure_db(inoise) == pytest.approx(5.93, abs=0.005)


def test_noise_at_290_kelvin_of_the_source_resistance_is_3_db():
    inoise = math.sqrt(4 * BOLTZMANN * 290 * 50)
    assert noise_figure_db(inoise) == pytest.approx(10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("inoise", [0.0, -1e-9, math.nan, math.inf])
def test_unphysical_input_noise_fails(inoise):
    with pytest.raises(MeasureError):
        noise_figure_db(inoise)


@pytest.mark.parametrize("name, loss_db", [("pad3db", 3.0), ("pad6db", 6.0)])
def test_pad_at_290_kelvin_has_noise_figure_equal_to_its_loss(pads, name, loss_db):
    loss = pad_loss(pads, name)
    assert 10 * math.log10(loss) == pytest.approx(loss_db, abs=0.01)
    nf_db = noise_figure_db(read_input_noise(pads / f"{name}_290k.txt", FREQUENCY))
    assert nf_db == pytest.approx(10 * math.log10(loss), abs=0.05)


@pytest.mark.parametrize("name", ["pad3db", "pad6db"])
def test_hot_pad_is_noisier_than_its_loss(pads, name):
    loss = pad_loss(pads, name)
    expected = 10 * math.log10(1 + (loss - 1) * 343.15 / 290)
    nf_db = noise_figure_db(read_input_noise(pads / f"{name}_343k.txt", FREQUENCY))
    assert nf_db == pytest.approx(expected, abs=0.05)
    assert nf_db - 10 * math.log10(loss) > 0.3


def test_noise_file_without_the_frequency_fails(pads):
    with pytest.raises(MeasureError, match="short of"):
        read_input_noise(pads / "pad3db_290k.txt", 2e9)
    with pytest.raises(MeasureError, match="no single point"):
        read_input_noise(pads / "pad3db_290k.txt", 1e9)


def test_missing_or_garbled_noise_file_fails(pads, tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_input_noise(tmp_path / "noise.txt", FREQUENCY)
    text = (pads / "pad3db_290k.txt").read_text()
    (tmp_path / "noise.txt").write_text(text.replace("inoise_spectrum", "onoise_spectrum"))
    with pytest.raises(MeasureError, match="no column"):
        read_input_noise(tmp_path / "noise.txt", FREQUENCY)
    (tmp_path / "noise.txt").write_text(text.splitlines()[0] + "\n")
    with pytest.raises(MeasureError, match="no rows"):
        read_input_noise(tmp_path / "noise.txt", FREQUENCY)
    lines = text.splitlines()
    (tmp_path / "noise.txt").write_text(lines[0] + "\n" + lines[1].split()[0] + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_input_noise(tmp_path / "noise.txt", FREQUENCY)


def test_read_noise_matches_the_kelvin_ratio(pads):
    cold = read_input_noise(pads / "pad3db_290k.txt", FREQUENCY)
    hot = read_input_noise(pads / "pad3db_343k.txt", FREQUENCY)
    assert (hot / cold) ** 2 == pytest.approx(343.15 / 290, rel=1e-4)
    assert np.isclose(cold ** 2, 4 * BOLTZMANN * 290 * 50 * (pad_loss(pads, "pad3db") - 1), rtol=1e-3)
