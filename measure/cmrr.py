#!/usr/bin/env python3
"""CMRR at 1 MHz from the cmrr bench's AC gain and its common-mode transient."""
import math

from measure import operating, waves
from measure.operating import logged

FREQUENCY = 1e6
TONE = 50e-3
START, STOP = 4e-6, 10e-6


def measure(folder):
    text = operating.read_log(folder)
    operating.check_powered(text)
    differential, low, common = (logged(text, name) for name in ("gdm_1m", "gdm_10k", "gcm_1m"))
    table = waves.read_table(folder / "cmrr.txt")
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    amplitude, _, _ = waves.sine_fit(time, output, FREQUENCY, START, STOP)
    if min(amplitude, differential, low, common) <= 0:
        raise waves.MeasureError("a gain of zero")
    waves.report(cmrr_1m_db=20 * math.log10(differential * TONE / amplitude), cmrr_ac_1m_db=20 * math.log10(differential / common),
                 cm_out_1m_uv=amplitude * 1e6, input_offset_uv=logged(text, "out_offset_mv") * 1e3 / low)


if __name__ == "__main__":
    waves.main(measure)
