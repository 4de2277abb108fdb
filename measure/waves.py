"""Readers and signal measurements for ngspice wrdata tables."""
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


class NotSettled(MeasureError):
    pass


def read_table(path):
    """A wrdata table written with wr_singlescale and wr_vecnames, by vector name.

    A complex vector takes two columns under the same name, real then imaginary.
    """
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such table")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise MeasureError(f"{path}: no header of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable row ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape} values under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table, column = {names[0].lower(): data[:, 0]}, 1
    while column < len(names):
        name = names[column].lower()
        if column + 1 < len(names) and names[column + 1].lower() == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    if name.lower() not in table:
        raise MeasureError(f"the table has no vector {name} (it has {', '.join(table)})")
    return table[name.lower()]


def window(time, values, start, stop):
    """Samples resampled on an even grid between start and stop."""
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    points = max(64, int(np.count_nonzero((time >= start) & (time <= stop)) * 2))
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, values)


def sine_fit(time, values, frequency, start, stop):
    """Amplitude, phase (rad, of a sine) and offset of a tone of known frequency, by least squares."""
    grid, sampled = window(time, values, start, stop)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * grid), np.cos(omega * grid), np.ones_like(grid)])
    (a, b, offset), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return math.hypot(a, b), math.atan2(b, a), offset


def thd_dbc(time, values, frequency, start, periods, harmonics=9):
    """Total harmonic distortion against the fundamental, over a whole number of periods."""
    if periods < 1 or int(periods) != periods:
        raise MeasureError("THD needs a whole number of periods")
    stop = start + periods / frequency
    points = 256 * int(periods)
    grid = start + np.arange(points) / points * (stop - start)
    if grid[0] < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, values))) / points
    bins = [int(periods) * order for order in range(1, harmonics + 1) if int(periods) * order < len(spectrum)]
    if len(bins) < 3:
        raise MeasureError("too few harmonics below the Nyquist frequency")
    fundamental = spectrum[bins[0]]
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    return 10 * math.log10(sum(spectrum[b] ** 2 for b in bins[1:]) / fundamental ** 2)


def settle_time(time, values, start, tolerance, hold):
    """Time after start until values stay within tolerance (a share) of their last value.

    The values must then hold for at least `hold` seconds before the run ends, or
    they may not have settled at all.
    """
    final = values[-1]
    if final == 0:
        raise MeasureError("a final value of zero can't give a relative tolerance")
    if start < time[0] or start >= time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    outside = np.nonzero((time >= start) & (np.abs(values - final) > tolerance * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    settled = time[outside[-1] + 1]
    if time[-1] - settled < hold:
        raise NotSettled("the value has not settled by the end of the run")
    return settled - start


def loop_gains(returned, forward, node, through):
    """Eigen-loop gains of a loop opened at n breaks, from a double injection at each.

    Each argument is an array of shape (frequencies, n, n) whose column k is the run
    that injected at break k: a unit series voltage for returned (driver side) and
    forward (load side), a unit current into the driver side for node (its voltage)
    and through (the current from the driver side into the load side). The loads, the
    driver impedances and the forward gain are solved from the runs, so the result
    holds for unequal halves and for loading at the breaks. Returns the eigenvalues
    of the loop-gain matrix, shape (frequencies, n), each column one loop followed
    continuously from the largest at the first frequency.
    """
    returned, forward, node, through = (np.asarray(x, dtype=complex) for x in (returned, forward, node, through))
    if not returned.shape == forward.shape == node.shape == through.shape or returned.shape[1] != returned.shape[2]:
        raise MeasureError("the injection runs do not form square matrices")
    unit = np.eye(returned.shape[1])
    try:
        voltage_ratio = -returned @ np.linalg.inv(forward)
        load = through @ np.linalg.inv(node)
        source = (voltage_ratio + unit) @ node
    except np.linalg.LinAlgError:
        raise MeasureError("an injection run is singular") from None
    divider = source @ load
    gain = np.linalg.solve(unit + divider, voltage_ratio - divider)
    return _follow(np.linalg.eigvals(gain))


def _follow(values):
    """Order each row's eigenvalues to continue the row before."""
    ordered = np.empty_like(values)
    ordered[0] = values[0][np.argsort(-np.abs(values[0]))]
    for row in range(1, len(values)):
        remaining = list(values[row])
        for column in range(values.shape[1]):
            pick = int(np.argmin([abs(value - ordered[row - 1, column]) for value in remaining]))
            ordered[row, column] = remaining.pop(pick)
    return ordered


def phase_margin(frequency, gain):
    """Phase margin (deg) and crossover frequency of a loop gain that starts above 1."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain starts at {magnitude[0]:.3g}, not above 1")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("the loop gain never falls below 1")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate on log frequency and log magnitude
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    start = phase[0]
    # the loop gain of a negative-feedback loop starts near 0 deg
    if abs(start) > math.pi / 2:
        raise MeasureError(f"the loop gain starts at {math.degrees(start):.0f} deg, so its sign is wrong")
    return 180 + math.degrees(angle), crossover


def worst_margin(frequency, loops):
    """Smallest phase margin, and its crossover, over the eigen-loops that start above 1."""
    found = [phase_margin(frequency, loops[:, column]) for column in range(loops.shape[1]) if abs(loops[0, column]) > 1]
    if not found:
        raise MeasureError("no eigen-loop starts above 1")
    return min(found)


def at_frequency(frequency, values, wanted):
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:g} Hz lies outside the sweep")
    return np.interp(math.log(wanted), np.log(frequency), values.real) + 1j * np.interp(math.log(wanted), np.log(frequency), values.imag)


def run_folder():
    """The folder of the run that a post script measures: $SIGNOFF_DIR, or the first argument."""
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it as the argument")
    return Path(folder)


def report(**figures):
    for name, value in figures.items():
        if value is None or not math.isfinite(value):
            print(f"{name} = failed")
        else:
            print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure(folder) and turn a MeasureError into a failed exit."""
    try:
        measure(run_folder())
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
