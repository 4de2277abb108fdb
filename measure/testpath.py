#!/usr/bin/env python3
"""Test-path gain times 100 over direct-path gain, from the testpath bench."""
from measure import operating, waves

FREQUENCY = 100e3
DIRECT = (10e-6, 40e-6)
TONE = (60e-6, 90e-6)
# both paths put 1 mV peak on the inputs: from the tissue, and 100 mV through the dividers
DIRECT_PEAK = TONE_PEAK = 1e-3


def path_gains(time, output):
    direct, _, _ = waves.sine_fit(time, output, FREQUENCY, *DIRECT)
    tone, _, _ = waves.sine_fit(time, output, FREQUENCY, *TONE)
    return direct / DIRECT_PEAK, tone / TONE_PEAK


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    table = waves.read_table(folder / "testpath.txt")
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    direct, tone = path_gains(time, output)
    waves.report(ratio=tone / direct, direct_gain=direct, tone_gain_x100=tone)


if __name__ == "__main__":
    waves.main(measure)
