from pathlib import Path

import numpy as np
import skrf

from measure import MeasureError
from measure.spice import NUMBER

FREQUENCY_TOLERANCE = 1e-6  # relative
UNITS = ("hz", "khz", "mhz", "ghz")
FORMATS = ("ri", "ma", "db")


def _check_touchstone(path, text, z0):
    options = []
    points = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            options.append(line[1:].split())
            continue
        fields = line.split()
        if len(fields) != 9 or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path} line {number} is not a frequency with four complex values")
        points.append(float(fields[0]))

    if len(options) != 1:
        raise MeasureError(f"{path} has {len(options)} option lines, not one")
    option = [word.lower() for word in options[0]]
    if len(option) != 5 or option[0] not in UNITS or option[1] != "s" or option[2] not in FORMATS or option[3] != "r":
        raise MeasureError(f"{path} has an option line that is not '# <unit> S <format> R <ohms>'")
    if not NUMBER.fullmatch(option[4]) or float(option[4]) != z0:
        raise MeasureError(f"{path} is referred to {option[4]} ohm, not {z0:g} ohm")
    if not points:
        raise MeasureError(f"{path} has no data")
    if np.any(np.diff(points) <= 0):
        raise MeasureError(f"{path} has frequencies out of order")
    return len(points)


def read_touchstone(path, start, stop, z0=50.0, swap_ports=False):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.endswith("\n"):
        raise MeasureError(f"{path} ends part way through a line, so it was cut short")
    count = _check_touchstone(path, text, z0)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise MeasureError(f"{path} cannot be read by scikit-rf: {error}") from error
    if network.nports != 2 or len(network.f) != count:
        raise MeasureError(f"{path} reads as {network.nports} ports and {len(network.f)} points, not 2 and {count}")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path} holds a value out of range")

    low, high = network.f[0], network.f[-1]
    if low > start * (1 + FREQUENCY_TOLERANCE) or high < stop * (1 - FREQUENCY_TOLERANCE):
        raise MeasureError(f"{path} spans {low / 1e9:.6g} to {high / 1e9:.6g} GHz, "
                           f"not {start / 1e9:.6g} to {stop / 1e9:.6g} GHz")

    if swap_ports:
        network = skrf.Network(frequency=network.frequency, s=network.s[:, ::-1, ::-1], z0=network.z0[:, ::-1])
    return network


def band(network, start, stop):
    # The sweep's own points from start to stop, both ends included.
    inside = (network.f >= start * (1 - FREQUENCY_TOLERANCE)) & (network.f <= stop * (1 + FREQUENCY_TOLERANCE))
    if not np.any(network.f <= start * (1 + FREQUENCY_TOLERANCE)) or not np.any(network.f >= stop * (1 - FREQUENCY_TOLERANCE)):
        raise MeasureError(f"the sweep does not span {start / 1e9:.6g} to {stop / 1e9:.6g} GHz")
    if not np.any(inside):
        raise MeasureError(f"the sweep has no point from {start / 1e9:.6g} to {stop / 1e9:.6g} GHz")
    return network[inside]


def at_frequency(network, frequency):
    index = np.flatnonzero(np.isclose(network.f, frequency, rtol=FREQUENCY_TOLERANCE, atol=0))
    if index.size != 1:
        raise MeasureError(f"the sweep has no point at {frequency / 1e9:.6g} GHz, so put one on its grid")
    return network.s[index[0]]


def magnitude_db(value):
    magnitude = abs(value)
    if magnitude == 0:
        raise MeasureError("an S-parameter is exactly zero")
    return 20 * np.log10(magnitude)


def lowest_k(network):
    k = network.stability
    if not np.all(np.isfinite(k)):
        raise MeasureError("Rollett K is undefined where S12 or S21 is zero")
    return float(np.min(k))


def edwards_sinsky_mu(s):
    # scikit-rf has K but not mu. mu above 1 alone is necessary and sufficient for unconditional stability.
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def lowest_mu_at(network):
    # Ties go to the lowest frequency.
    if len(network.f) == 0:
        raise MeasureError("mu has no frequency point to be taken at")
    mu = edwards_sinsky_mu(network.s)
    if not np.all(np.isfinite(mu)):
        raise MeasureError("mu is undefined where S22 equals delta times the conjugate of S11 and S12 S21 is zero")
    index = int(np.argmin(mu))
    return float(mu[index]), float(network.f[index])


def lowest_mu(network):
    return lowest_mu_at(network)[0]
