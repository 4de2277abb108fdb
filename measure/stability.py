#!/usr/bin/env python3
"""Phase margins of the stability bench's loops, from its double injections."""
import math

import numpy as np

from measure import operating, waves

# loop: its breaks, each (driver side, load side, break source)
LOOPS = {
    "input": (("o2", "g1", "vbreak_i1"), ("o1", "g2", "vbreak_i2")),
    "output": (("vgp", "amp_p", "vbreak_a1"), ("vgn", "amp_n", "vbreak_a2")),
    "cmfb": (("cmc_out", "cmc_in", "vbreak_c"),),
    "opamp_cm": (("cmd_out", "cmd_in", "vbreak_d"),),
    "cas": (("cas_out", "cas_in", "vbreak_s"),),
}

# Loops whose gain may stay below 1 at every frequency. Their largest gain is
# printed, and a phase margin only where they reach 1.
BOUNDED = {"opamp_cm"}


def matrices(folder, name):
    """Frequency, then the returned, forward, node and through matrices of one loop."""
    breaks = LOOPS[name]
    runs = {kind: [waves.read_table(folder / f"{name}_{kind}{k + 1}.txt") for k in range(len(breaks))] for kind in "vi"}
    frequency = waves.column(runs["v"][0], "frequency").real
    for table in runs["v"] + runs["i"]:
        if len(waves.column(table, "frequency")) != len(frequency):
            raise waves.MeasureError(f"the {name} runs have different sweeps")

    def stack(kind, vector):
        # rows: break; columns: the run that injected at that break
        return np.stack([np.stack([waves.column(run, vector(one)) for one in breaks], axis=1) for run in runs[kind]], axis=2)

    returned = stack("v", lambda one: f"v({one[0]})")
    forward = stack("v", lambda one: f"v({one[1]})")
    node = stack("i", lambda one: f"v({one[0]})")
    # a break source's current flows from the load side into the driver side
    through = -stack("i", lambda one: f"i({one[2]})")
    return frequency, returned, forward, node, through


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    figures = {}
    for name in LOOPS:
        frequency, *runs = matrices(folder, name)
        loops = waves.loop_gains(*runs)
        if name in BOUNDED:
            peak = float(np.max(np.abs(loops)))
            figures[f"{name}_peak_db"] = 20 * math.log10(peak)
            if peak <= 1:
                continue
        margin, crossover = waves.worst_margin(frequency, loops)
        figures[f"pm_{name}_deg"] = margin
        figures[f"crossover_{name}_mhz"] = crossover / 1e6
        if name == "input":
            figures["t_input_10k"] = abs(waves.at_frequency(frequency, loops[:, 0], 10e3))
    waves.report(**figures)


if __name__ == "__main__":
    waves.main(measure)
