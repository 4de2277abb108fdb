#!/usr/bin/env python3
"""Input-referred noise spectrum of the noise bench, at spot frequencies and integrated."""
import math

import numpy as np

from measure import operating, waves

SPOTS = {"vn_1k": 1e3, "vn_10k": 10e3, "vn_1m": 1e6}
BAND = (1e3, 1.2e6)


def density(frequency, spectrum, wanted):
    """Noise density (V/rtHz) at a frequency, between sweep points on log scales."""
    if not frequency[0] * (1 - 1e-9) <= wanted <= frequency[-1] * (1 + 1e-9):
        raise waves.MeasureError(f"{wanted:g} Hz lies outside the noise sweep")
    return math.exp(np.interp(math.log(wanted), np.log(frequency), np.log(spectrum)))


def integrated(frequency, spectrum, start, stop):
    """RMS noise (V) from start to stop, taking the power density as a power law between points."""
    if stop <= start:
        raise waves.MeasureError("an empty band")
    inside = frequency[(frequency > start) & (frequency < stop)]
    edges = np.concatenate([[start], inside, [stop]])
    power = np.array([density(frequency, spectrum, f) for f in edges]) ** 2
    total = 0.0
    for (f1, f2), (s1, s2) in zip(zip(edges[:-1], edges[1:]), zip(power[:-1], power[1:])):
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def figures(table):
    frequency = waves.column(table, "frequency").real
    spectrum = waves.column(table, "inoise_spectrum").real
    if np.any(np.diff(frequency) <= 0) or np.any(spectrum <= 0):
        raise waves.MeasureError("the noise sweep is not rising or has a density of zero")
    found = {name: density(frequency, spectrum, f) * 1e9 for name, f in SPOTS.items()}
    found["vn_int_uv"] = integrated(frequency, spectrum, *BAND) * 1e6
    return found


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    waves.report(**figures(waves.read_table(folder / "noise.txt")))


if __name__ == "__main__":
    waves.main(measure)
