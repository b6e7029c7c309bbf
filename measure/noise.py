import math

import numpy as np

from measure import MeasureError
from measure.spice import read_wrdata

BOLTZMANN = 1.380649e-23  # J/K
SOURCE_TEMPERATURE = 290.0  # K
FREQUENCY_TOLERANCE = 1e-6  # relative


def noise_figure_db(inoise, source_resistance=50.0):
    # Noise figure is defined for a 290 K source at every corner. Never take the source temperature from the
    # run, because inoise already holds the circuit's own temperature.
    if not math.isfinite(inoise) or inoise <= 0:
        raise MeasureError(f"input noise {inoise!r} V/rtHz is not a positive number")
    factor = 1 + inoise ** 2 / (4 * BOLTZMANN * SOURCE_TEMPERATURE * source_resistance)
    return 10 * math.log10(factor)


def read_input_noise(path, frequency):
    # inoise_spectrum is in V/rtHz, referred to the port's open-circuit voltage. The port's own 50 ohm is
    # noiseless in ngspice, so this is the added noise alone.
    table = read_wrdata(path, ["inoise_spectrum"], scale="frequency", stop=frequency)
    index = np.flatnonzero(np.isclose(table["frequency"], frequency, rtol=FREQUENCY_TOLERANCE, atol=0))
    if index.size != 1:
        raise MeasureError(f"{path} has no single point at {frequency / 1e9:.6g} GHz")
    return float(table["inoise_spectrum"][index[0]])
