#!/usr/bin/env python3
"""Phase margin of the output op-amp's differential loop, from the output_loop bench."""
from measure import operating, stability, waves


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    frequency, *runs = stability.matrices(folder, "output")
    loops = waves.loop_gains(*runs)
    margin, crossover = waves.worst_margin(frequency, loops)
    waves.report(pm_deg=margin, crossover_mhz=crossover / 1e6)


if __name__ == "__main__":
    waves.main(measure)
