#!/usr/bin/env python3
"""Phase margin of the CMFB loop with the drawn block, from the cmfb_loop bench."""
import math

from measure import operating, stability, waves


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    frequency, *runs = stability.matrices(folder, "cmfb")
    loops = waves.loop_gains(*runs)
    margin, crossover = waves.worst_margin(frequency, loops)
    waves.report(pm_deg=margin, crossover_mhz=crossover / 1e6,
                 gain_1k_db=20 * math.log10(abs(loops[0, 0])))


if __name__ == "__main__":
    waves.main(measure)
