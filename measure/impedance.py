#!/usr/bin/env python3
"""Impedance of the Cole tissue model read ratiometrically to the calibration resistor."""
import math

import numpy as np

from measure import demod, operating, waves
from model import tissue

TISSUE = tissue.HEALTHY


def reads(table):
    """I - jQ of the calibration read and of the tissue read, and their LO frequency."""
    time = waves.column(table, "time")
    dclk = waves.column(table, "v(dclk_src)")
    level = demod.logic_level(dclk)
    found = demod.sessions(time, waves.column(table, "v(demod_src)"), dclk, level)
    parts = demod.halves(time, waves.column(table, "v(read)"), waves.column(table, "v(pol_src)"), level, found,
                         extra=waves.column(table, "v(sense)"))
    loads = {}
    for number, (low, high) in demod.pairs(parts).items():
        tissue_side = [half.level >= level for half in (low, high)]
        if tissue_side[0] != tissue_side[1]:
            raise waves.MeasureError(f"read {number} moves the sense switches between its POL parts")
        name = "tissue" if tissue_side[0] else "calibration"
        if name in loads:
            raise waves.MeasureError(f"two reads of the {name} load")
        loads[name] = (demod.demodulated(table, low, high)[0], low.session)
    if set(loads) != {"calibration", "tissue"}:
        raise waves.MeasureError(f"the bench reads only the {', '.join(loads)} load")
    (calibration, first), (measured, second) = loads["calibration"], loads["tissue"]
    if first == second:
        raise waves.MeasureError("the two loads are read in one DEMOD session, so the LO's restart is not tested")
    if not demod.near(first.frequency, second.frequency):
        raise waves.MeasureError(f"the loads are read at {first.frequency:.5g} and {second.frequency:.5g} Hz")
    if calibration == 0:
        raise waves.MeasureError("the calibration read is zero")
    return calibration, measured, first.frequency


def figures(calibration, measured, frequency):
    impedance = tissue.CALIBRATION_OHM * measured / calibration
    true = TISSUE.impedance(frequency)
    magnitude, phase = tissue.errors(impedance, true)
    return {
        "magnitude_error_pct": abs(magnitude),
        "phase_error_deg": abs(phase),
        "impedance_ohm": abs(impedance),
        "impedance_deg": math.degrees(np.angle(impedance)),
        "true_ohm": abs(true),
        "true_deg": math.degrees(np.angle(true)),
        "calibration_mv": 1e3 * abs(calibration),
        "tissue_mv": 1e3 * abs(measured),
    }


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    waves.report(**figures(*reads(waves.read_table(folder / "impedance.txt"))))


if __name__ == "__main__":
    waves.main(measure)
