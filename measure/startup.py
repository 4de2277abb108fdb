#!/usr/bin/env python3
"""Settling of the startup bench's currents and output common mode after its supply ramps."""
import math

from measure import waves

# each ramp: start and end (s)
RAMPS = {"fast": (1e-6, 2e-6), "slow": (1e-6, 1.001e-3)}
# the replicas' gate drive stands for Ms1 and Ms2, the supply current for every block
WATCHED = ("bias", "replica_n_vsg", "replica_p_vsg", "supply", "out_cm")
TOLERANCE = 0.05
HOLD = 10e-6


def settling(folder):
    """Settling time (s) of every watched value from the start of each ramp, by value and ramp."""
    found = {}
    for ramp, (start, _) in RAMPS.items():
        table = waves.read_table(folder / f"startup_{ramp}.txt")
        time = waves.column(table, "time")
        for name in WATCHED:
            values = waves.column(table, name)
            if values[-1] <= 0:
                raise waves.MeasureError(f"{name} is zero at the end of the {ramp} ramp")
            try:
                found[name, ramp] = waves.settle_time(time, values, start, TOLERANCE, HOLD)
            except waves.NotSettled:
                found[name, ramp] = math.inf
    return found


def measure(folder):
    """settle_us counts from the end of the ramp, and is zero where every watched value
    was within 5% before the ramp ended."""
    times = settling(folder)
    after = [max(0.0, value - (RAMPS[ramp][1] - RAMPS[ramp][0])) for (_, ramp), value in times.items()]
    figures = {f"settle_{name}_{ramp}_from_ramp_start_us": value * 1e6 for (name, ramp), value in times.items()}
    waves.report(settle_us=max(after) * 1e6, **figures)


if __name__ == "__main__":
    waves.main(measure)
