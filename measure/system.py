#!/usr/bin/env python3
"""Gain and test-mode figures of the system bench.

The probe gain counts only when the same run proves the test mode: TONE reads the
gain times 100 within 3%, SHORT closes the short switches and cuts the probe tone,
and the probe gain comes back after TEST falls.
"""
import math

import numpy as np

from measure import waves

FREQUENCY = 100e3
PEAK = 1e-3
NORMAL = (40e-6, 80e-6)
TONE = (100e-6, 140e-6)
SHORT = (150e-6, 170e-6)
AFTER = (200e-6, 240e-6)
TEST_FALL = 175e-6
POWERED = 10e-6
TONE_LIMITS = (0.97, 1.03)
SHORT_LEAK = 0.02
GAIN_RETURN = 0.02
RECOVERED = 0.05
GATES = {"pad": ("v(xrig.xdut.xcore.xtest.pad_gate_p)", "v(xrig.xdut.xcore.xtest.pad_gate_n)"),
         "tone": ("v(xrig.xdut.xcore.xtest.tone_gate)",), "short": ("v(xrig.xdut.xcore.xtest.short_gate)",)}


def mean_in(time, values, start, stop):
    grid, sampled = waves.window(time, values, start, stop)
    return float(np.mean(sampled))


def smallest_gap(time, pad, test, threshold, after):
    """Smallest time between one group of gates letting go and the other closing (s).

    A gate conducts above the threshold. An overlap gives minus its length.
    """
    keep = time >= after
    time, pad_on, test_on = time[keep], pad[keep] > threshold, test[keep] > threshold
    both = pad_on & test_on
    if both.any():
        steps = np.diff(time, append=time[-1])
        return -float(np.sum(steps[both]))
    gaps = []
    for rising, other in ((pad_on, test_on), (test_on, pad_on)):
        for index in np.nonzero(rising[1:] & ~rising[:-1])[0] + 1:
            before = np.nonzero(other[:index])[0]
            if len(before):
                gaps.append(time[index] - time[before[-1]])
    if not gaps:
        raise waves.MeasureError("no gate group changed over after power-up")
    return min(gaps)


def recovery(time, output, fit, start, stop, tolerance):
    """Time after start until the output stays within tolerance of the fitted tone."""
    amplitude, phase, offset = fit
    keep = (time >= start) & (time <= stop)
    residual = output[keep] - (amplitude * np.sin(2 * math.pi * FREQUENCY * time[keep] + phase) + offset)
    outside = np.nonzero(np.abs(residual) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(residual) - 1:
        raise waves.MeasureError("the output had not recovered by the end of the run")
    return time[keep][outside[-1] + 1] - start


def figures(table):
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    inputs = waves.column(table, "v(xrig.xdut.xcore.inp)") - waves.column(table, "v(xrig.xdut.xcore.inn)")
    supply = waves.column(table, "v(xrig.vdd)")
    pad, tone_gate, short_gate = (np.max([waves.column(table, name) for name in GATES[group]], axis=0) for group in ("pad", "tone", "short"))
    test = np.maximum(tone_gate, short_gate)
    vdd = mean_in(time, supply, *NORMAL)

    normal = waves.sine_fit(time, output, FREQUENCY, *NORMAL)
    tone = waves.sine_fit(time, output, FREQUENCY, *TONE)
    short_out = waves.sine_fit(time, output, FREQUENCY, *SHORT)
    short_in = waves.sine_fit(time, inputs, FREQUENCY, *SHORT)
    after = waves.sine_fit(time, output, FREQUENCY, *AFTER)
    gain, gain_after = normal[0] / PEAK, after[0] / PEAK

    found = {
        "normal_gain": gain,
        "tone_ratio": tone[0] / normal[0],
        "short_leak": max(short_out[0] / normal[0], short_in[0] / PEAK),
        "tone_gate_v": mean_in(time, tone_gate, *TONE),
        "other_gates_tone_v": max(mean_in(time, pad, *TONE), mean_in(time, short_gate, *TONE)),
        "short_gate_v": mean_in(time, short_gate, *SHORT),
        "other_gates_short_v": max(mean_in(time, pad, *SHORT), mean_in(time, tone_gate, *SHORT)),
        "gain_after": gain_after,
        "short_offset_mv": short_out[2] * 1e3,
        "input_offset_uv": short_out[2] / gain * 1e6,
        "recovery_us": recovery(time, output, after, TEST_FALL, AFTER[1], RECOVERED * after[0]) * 1e6,
        "min_gate_gap_ns": smallest_gap(time, pad, test, 0.1 * vdd, POWERED) * 1e9,
    }
    faults = []
    if not TONE_LIMITS[0] <= found["tone_ratio"] <= TONE_LIMITS[1]:
        faults.append(f"TONE reads {found['tone_ratio']:.4f} of the probe gain")
    if found["tone_gate_v"] < 0.9 * vdd or found["other_gates_tone_v"] > 0.1 * vdd:
        faults.append("TONE does not close the tone switches alone")
    if found["short_leak"] > SHORT_LEAK or found["short_gate_v"] < 0.9 * vdd or found["other_gates_short_v"] > 0.1 * vdd:
        faults.append("SHORT does not short the inputs")
    if abs(gain_after / gain - 1) > GAIN_RETURN:
        faults.append(f"the probe gain comes back as {gain_after:.3f}, not {gain:.3f}")
    return found, faults


def measure(folder):
    found, faults = figures(waves.read_table(folder / "system.txt"))
    for fault in faults:
        print(f"test mode fault: {fault}")
    waves.report(gain=math.nan if faults else found["normal_gain"], **found)


if __name__ == "__main__":
    waves.main(measure)
