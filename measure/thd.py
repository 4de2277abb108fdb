#!/usr/bin/env python3
"""THD of the thd bench's differential output."""
from measure import waves

FREQUENCY = 100e3
START, PERIODS = 20e-6, 6


def measure(folder):
    table = waves.read_table(folder / "thd.txt")
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    amplitude, _, _ = waves.sine_fit(time, output, FREQUENCY, START, START + PERIODS / FREQUENCY)
    waves.report(thd_dbc=waves.thd_dbc(time, output, FREQUENCY, START, PERIODS), thd_out_peak_mv=amplitude * 1e3)


if __name__ == "__main__":
    waves.main(measure)
