#!/usr/bin/env python3
"""Overshoot and settling of the step bench's differential output."""
import numpy as np

from measure import operating, waves

STEP = 5e-6
BEFORE = (3e-6, 5e-6)
FINAL = (15e-6, 20e-6)
SETTLED = 0.01


def response(time, output):
    """Overshoot (share of the step), settling time to 1% (s) and the step (V)."""
    _, before = waves.window(time, output, *BEFORE)
    _, after = waves.window(time, output, *FINAL)
    start, final = float(np.mean(before)), float(np.mean(after))
    step = final - start
    if abs(step) <= 0:
        raise waves.MeasureError("the output did not step")
    keep = (time >= STEP) & (time <= FINAL[0])
    moved = (output[keep] - start) / step
    overshoot = max(0.0, float(np.max(moved)) - 1)
    outside = np.nonzero(np.abs(moved - 1) > SETTLED)[0]
    if len(outside) and outside[-1] == len(moved) - 1:
        raise waves.MeasureError("the output had not settled when the final window began")
    settle = time[keep][outside[-1] + 1] - STEP if len(outside) else 0.0
    return overshoot, settle, step


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    table = waves.read_table(folder / "step.txt")
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    overshoot, settle, step = response(time, output)
    waves.report(overshoot_pct=overshoot * 100, settle_1pct_ns=settle * 1e9, step_gain=step / 1e-3)


if __name__ == "__main__":
    waves.main(measure)
