#!/usr/bin/env python3
"""THD of the thd bench's differential output, without and with the common-mode tone."""
from measure import operating, waves

FREQUENCY = 100e3
START, PERIODS = 20e-6, 6


def distortion(table):
    """THD (dBc) and output peak (V) of one run."""
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    amplitude, _, _ = waves.sine_fit(time, output, FREQUENCY, START, START + PERIODS / FREQUENCY)
    return waves.thd_dbc(time, output, FREQUENCY, START, PERIODS), amplitude


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    thd, peak = distortion(waves.read_table(folder / "thd.txt"))
    thd_cm, peak_cm = distortion(waves.read_table(folder / "thd_cm.txt"))
    waves.report(thd_dbc=thd, thd_out_peak_mv=peak * 1e3, thd_cm_dbc=thd_cm, thd_cm_out_peak_mv=peak_cm * 1e3)


if __name__ == "__main__":
    waves.main(measure)
