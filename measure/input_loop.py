#!/usr/bin/env python3
"""Phase margin of the input stage's local loop, from the input_loop bench."""
from measure import stability, waves


def measure(folder):
    frequency, *runs = stability.matrices(folder, "input")
    loops = waves.loop_gains(*runs)
    margin, crossover = waves.worst_margin(frequency, loops)
    waves.report(pm_deg=margin, crossover_mhz=crossover / 1e6,
                 t_10k=abs(waves.at_frequency(frequency, loops[:, 0], 10e3)))


if __name__ == "__main__":
    waves.main(measure)
