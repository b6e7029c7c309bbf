import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import MeasureError
from measure.noise import BOLTZMANN
from measure.sparams import at_frequency, band, lowest_k, lowest_mu, lowest_mu_at, magnitude_db, read_touchstone

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 1.4e9

# VCCS CASE
RIN, RFEEDBACK, GM, ROUT, Z0 = 100.0, 2e3, 0.05, 200.0, 50.0
CIRCUIT_TEMPERATURE = 300.15  # K, ngspice's default of 27 C
ADMITTANCE = np.array([[1 / RIN + 1 / RFEEDBACK, -1 / RFEEDBACK],
                       [-1 / RFEEDBACK - GM, 1 / ROUT + 1 / RFEEDBACK]])


def expected_s():
    identity = np.eye(2)
    return (identity - Z0 * ADMITTANCE) @ np.linalg.inv(identity + Z0 * ADMITTANCE)


def expected_nf_db():
    impedance = np.linalg.inv(ADMITTANCE + np.eye(2) / Z0)
    sources = [(np.array([1, 0]), RIN), (np.array([1, -1]), RFEEDBACK), (np.array([0, 1]), ROUT)]
    output = sum(abs(impedance[1] @ vector) ** 2 * 4 * BOLTZMANN * CIRCUIT_TEMPERATURE / ohms for vector, ohms in sources)
    inoise_squared = output / abs(impedance[1, 0] / Z0) ** 2
    return 10 * math.log10(1 + inoise_squared / (4 * BOLTZMANN * 290 * Z0))


@pytest.fixture(scope="module")
def vccs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vccs")
    subprocess.run(["ngspice", "-b", str(CASES / "vccs.sp")], cwd=folder, check=True, capture_output=True)
    return folder


def post(folder):
    environment = os.environ | {"PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rf_post.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(stdout):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in stdout.splitlines())}


# READING
def test_two_port_matches_its_admittance(vccs):
    network = read_touchstone(vccs / "rf.s2p", 0.1e9, 10e9)
    assert len(network.f) == 200
    assert at_frequency(network, FREQUENCY) == pytest.approx(expected_s(), abs=1e-5)


def test_swapped_ports_exchange_forward_and_reverse(vccs):
    forward = at_frequency(read_touchstone(vccs / "rf.s2p", 0.1e9, 10e9), FREQUENCY)
    reverse = at_frequency(read_touchstone(vccs / "rf.s2p", 0.1e9, 10e9, swap_ports=True), FREQUENCY)
    assert abs(forward[1, 0]) > 50 * abs(forward[0, 1])
    assert reverse[1, 0] == pytest.approx(forward[0, 1])
    assert reverse[0, 1] == pytest.approx(forward[1, 0])
    assert reverse[0, 0] == pytest.approx(forward[1, 1])
    assert reverse[1, 1] == pytest.approx(forward[0, 0])
    assert abs(reverse[0, 0] - forward[0, 0]) > 0.2


def test_magnitude_in_db():
    assert magnitude_db(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    assert magnitude_db(2.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(MeasureError):
        magnitude_db(0j)


def test_missing_frequency_point_fails(vccs):
    with pytest.raises(MeasureError, match="no point at 1.45 GHz"):
        at_frequency(read_touchstone(vccs / "rf.s2p", 0.1e9, 10e9), 1.45e9)


# STABILITY
KNOWN = [
    # s, Rollett K, Edwards and Sinsky mu
    ([[0, 0.5], [0.5, 0]], 2.125, 4.0),
    ([[0.9, 0.1], [2, 0.9]], -0.61975, 0.19 / 0.551),
    ([[0.5j, 0.1], [2, 0.5j]], 1.75625, 0.75 / 0.475),
    ([[0, 2], [2, 0]], 2.125, 0.25),  # K above 1 with |delta| of 4, so not stable
]


def one_point(s):
    return skrf.Network(frequency=skrf.Frequency.from_f([1], unit="ghz"), s=np.array([s], dtype=complex), z0=50)


def several_points(matrices):
    frequency = skrf.Frequency.from_f(range(1, len(matrices) + 1), unit="ghz")
    return skrf.Network(frequency=frequency, s=np.array(matrices, dtype=complex), z0=50)


@pytest.mark.parametrize("s, k, mu", KNOWN)
def test_stability_known_values(s, k, mu):
    assert lowest_k(one_point(s)) == pytest.approx(k, rel=1e-9)
    assert lowest_mu(one_point(s)) == pytest.approx(mu, rel=1e-9)


def test_mu_catches_what_k_passes():
    network = one_point([[0, 2], [2, 0]])
    assert lowest_k(network) > 1
    assert lowest_mu(network) < 1


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_lowest_stability_takes_the_worst_frequency(order):
    network = several_points([KNOWN[index][0] for index in order])
    assert lowest_k(network) == pytest.approx(-0.61975, rel=1e-9)
    assert lowest_mu(network) == pytest.approx(0.19 / 0.551, rel=1e-9)


# LOWEST MU AND WHERE
STABLE, UNSTABLE, LEAST = KNOWN[2][0], KNOWN[1][0], KNOWN[3][0]  # mu of 1.579, 0.3448 and 0.25


def test_lowest_mu_gives_its_frequency():
    network = several_points([STABLE, STABLE, UNSTABLE, STABLE])
    assert lowest_mu_at(network) == (pytest.approx(0.19 / 0.551, rel=1e-9), pytest.approx(3e9))


@pytest.mark.parametrize("where", [0, 4])
def test_lowest_mu_at_either_end_of_the_band(where):
    matrices = [STABLE] * 5
    matrices[where] = UNSTABLE
    assert lowest_mu_at(several_points(matrices)) == (pytest.approx(0.19 / 0.551, rel=1e-9),
                                                      pytest.approx((where + 1) * 1e9))


@pytest.mark.parametrize("first, second, expected", [
    (UNSTABLE, LEAST, (0.25, 4e9)),
    (LEAST, UNSTABLE, (0.25, 2e9)),
])
def test_lowest_mu_takes_the_lower_of_two_dips(first, second, expected):
    network = several_points([STABLE, first, STABLE, second, STABLE])
    assert lowest_mu_at(network) == (pytest.approx(expected[0], rel=1e-9), pytest.approx(expected[1]))


def test_empty_band_fails():
    network = several_points([STABLE, UNSTABLE, STABLE])
    with pytest.raises(MeasureError, match="no point from 1.2 to 1.8 GHz"):
        band(network, 1.2e9, 1.8e9)
    with pytest.raises(MeasureError, match="no frequency point"):
        lowest_mu_at(network[np.zeros(3, dtype=bool)])
    assert lowest_mu_at(band(network, 1.5e9, 3e9)) == (pytest.approx(0.19 / 0.551, rel=1e-9), pytest.approx(2e9))


def test_undefined_stability_fails():
    network = one_point(np.zeros((2, 2)))
    with pytest.raises(MeasureError, match="undefined"):
        lowest_k(network)
    with pytest.raises(MeasureError, match="undefined"):
        lowest_mu(network)


# DAMAGED FILES
def damaged(vccs, folder, change):
    path = folder / "rf.s2p"
    path.write_text(change((vccs / "rf.s2p").read_text()))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda text: text[:len(text) // 2 + 5], "cut short"),
    (lambda text: "".join(text.splitlines(keepends=True)[:60]), "spans"),
    (lambda text: text.replace("2.684385e+00", "2.684385e+0O", 1), "not a frequency"),
    (lambda text: text.replace("2.684385e+00", "nan", 1), "not a frequency"),
    (lambda text: text.replace("R 50", "R 75"), "75 ohm"),
    (lambda text: text.replace("# Hz S RI R 50", "# Hz Y RI R 50"), "option line"),
    (lambda text: text.replace("# Hz S RI R 50\n", ""), "0 option lines"),
    (lambda text: text.replace(" 2.000000e+08", " 9.000000e+08", 1), "out of order"),
    (lambda text: "".join(line for line in text.splitlines(keepends=True) if line.startswith(("!", "#"))), "no data"),
])
def test_damaged_touchstone_fails(vccs, tmp_path, change, words):
    with pytest.raises(MeasureError, match=words):
        read_touchstone(damaged(vccs, tmp_path, change), 0.1e9, 10e9)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_touchstone(tmp_path / "rf.s2p", 0.1e9, 10e9)


# POST SCRIPT
def test_rf_post_prints_known_figures(vccs):
    result = post(vccs)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    s = expected_s()
    assert found["s21_db"] == pytest.approx(20 * math.log10(abs(s[1, 0])), abs=1e-3)
    assert found["s11_db"] == pytest.approx(20 * math.log10(abs(s[0, 0])), abs=1e-3)
    assert found["s22_db"] == pytest.approx(20 * math.log10(abs(s[1, 1])), abs=1e-3)
    assert found["s12_db"] == pytest.approx(20 * math.log10(abs(s[0, 1])), abs=1e-3)
    assert found["k_min"] == pytest.approx(lowest_k(one_point(s)), rel=1e-4)
    assert found["mu_min"] == pytest.approx(lowest_mu(one_point(s)), rel=1e-4)
    assert found["nf_db"] == pytest.approx(expected_nf_db(), abs=1e-3)
    assert found["mu_band"] == pytest.approx(lowest_mu(one_point(s)), rel=1e-4)
    assert 1 <= found["mu_band_ghz"] <= 20


SWEEP = np.linspace(0.1e9, 20e9, 200)


def write_sweep(path, dips):
    # STABLE everywhere but at the dips, given as {GHz: matrix}
    lines = ["! made by tests/test_sparams.py", "# Hz S RI R 50"]
    for frequency in SWEEP:
        s = np.array(dips.get(round(frequency / 1e8) / 10, STABLE), dtype=complex)
        values = [s[0, 0], s[1, 0], s[0, 1], s[1, 1]]
        lines.append(f"{frequency:.6e} " + " ".join(f"{value.real:.6e} {value.imag:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("dips, expected", [
    ({7.3: UNSTABLE}, (0.19 / 0.551, 7.3)),
    ({0.9: LEAST, 1.0: UNSTABLE}, (0.19 / 0.551, 1.0)),
    ({0.9: LEAST, 20.0: UNSTABLE}, (0.19 / 0.551, 20.0)),
    ({3.0: UNSTABLE, 15.0: LEAST}, (0.25, 15.0)),
    ({3.0: LEAST, 15.0: UNSTABLE}, (0.25, 3.0)),
])
def test_rf_post_gives_lowest_mu_from_1_to_20_ghz(vccs, tmp_path, dips, expected):
    shutil.copy(vccs / "noise.txt", tmp_path / "noise.txt")
    write_sweep(tmp_path / "rf.s2p", dips)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["mu_band"] == pytest.approx(expected[0], rel=1e-5)
    assert found["mu_band_ghz"] == pytest.approx(expected[1], rel=1e-6)
    # the 0.1 to 10 GHz row sees the dip below 1 GHz that mu_band leaves out
    if 0.9 in dips:
        assert found["mu_min"] == pytest.approx(0.25, rel=1e-5)


@pytest.mark.parametrize("spoil", [
    lambda folder: (folder / "noise.txt").unlink(),
    lambda folder: (folder / "rf.s2p").unlink(),
    lambda folder: (folder / "noise.txt").write_text(" frequency       inoise_spectrum\n"),
    lambda folder: (folder / "rf.s2p").write_text((folder / "rf.s2p").read_text()[:900]),
])
def test_rf_post_fails_on_bad_input(vccs, tmp_path, spoil):
    for name in ("rf.s2p", "noise.txt"):
        shutil.copy(vccs / name, tmp_path / name)
    spoil(tmp_path)
    result = post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "rf_post.py" in result.stderr


def test_rf_post_without_run_folder_fails(vccs):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rf_post.py")], cwd=ROOT,
                            env=environment | {"PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
