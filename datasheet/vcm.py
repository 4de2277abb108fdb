#!/usr/bin/env python3
"""VCM ranges of the datasheet's vcm steps, the saturation margins and THD under the common-mode tone."""
import math
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from datasheet import results
from datasheet.measure import NOMINAL_VCM
from datasheet.results import CORNERS, ResultError

RUN_NAME = re.compile(r"^(?P<corner>[a-z0-9_]+?)_vcm_(?P<vcm>[0-9.]+)$")
DEVICE = re.compile(r"(?m)^smallest saturation margin:\s*(\S+)\s*$")


@dataclass(frozen=True)
class Condition:
    label: str
    step: str
    bench: str
    figure: str
    limit: float
    higher_is_better: bool
    unit: str
    digits: int
    names_device: bool = False

    def holds(self, value):
        return value > self.limit if self.higher_is_better else value <= self.limit

    def worst(self, values):
        """The corner of the worst value in {corner: value}."""
        pick = min if self.higher_is_better else max
        return pick(values, key=values.get)


CONDITIONS = [
    Condition("Every device saturated (smallest margin above 0 mV)", "vcm_margins", "margins", "sat_margin_mv", 0.0, True, "mV", 1, True),
    Condition("THD with the 50 mV common-mode tone, −40 dBc or better", "vcm_thd", "thd", "thd_cm_dbc", -40.0, False, "dBc", 1),
    Condition("THD with the 50 mV common-mode tone, −50 dBc or better", "vcm_thd", "thd", "thd_cm_dbc", -50.0, False, "dBc", 1),
]

RUN_LABELS = {"vcm_margins": ("margins", "S"), "vcm_thd": ("ds thd", "E")}


@dataclass(frozen=True)
class Bound:
    vcm: float
    corner: str
    value: float
    device: str = ""


@dataclass(frozen=True)
class Range:
    low: float
    high: float
    below: Bound | None
    above: Bound | None


def asked(step_folder):
    """Corners and VCM steps that a step asked for, from the arguments that make saved beside it."""
    path = Path(f"{step_folder}.args")
    if not path.exists():
        raise ResultError(f"{path}: missing")
    words = shlex.split(path.read_text())
    options = {}
    for flag, value in zip(words, words[1:]):
        if flag in ("--corner", "--at"):
            options.setdefault(flag, []).append(value)
    corners = options.get("--corner", [""])[-1].split(",")
    sweeps = [value.split("=", 1)[1] for value in options.get("--at", []) if value.startswith("vcm=")]
    if len(sweeps) != 1:
        raise ResultError(f"{path}: sets no single --at vcm=")
    try:
        steps = sorted(float(text) for text in sweeps[0].split(","))
    except ValueError:
        raise ResultError(f"{path}: unreadable VCM steps {sweeps[0]!r}") from None
    if sorted(corners) != sorted(CORNERS):
        raise ResultError(f"{path}: runs at {','.join(corners)}, not at the five corners")
    if len(set(steps)) != len(steps):
        raise ResultError(f"{path}: repeats a VCM step")
    return corners, steps


def point_runs(step_folder, bench):
    """Run folders of a VCM step as {vcm: {corner: folder}}, every asked point present."""
    corners, steps = asked(step_folder)
    found = {}
    for name, run in results.runs(step_folder, bench).items():
        match = RUN_NAME.match(name)
        if not match or match["corner"] not in corners:
            raise ResultError(f"{run}: not a run of the VCM step")
        vcm = float(match["vcm"])
        if not any(math.isclose(vcm, step, abs_tol=1e-9) for step in steps):
            raise ResultError(f"{run}: VCM {vcm} V was not asked for")
        found.setdefault(round(vcm, 6), {})[match["corner"]] = run
    grid = {}
    for step in steps:
        runs = found.get(round(step, 6), {})
        missing = [corner for corner in corners if corner not in runs]
        if missing:
            raise ResultError(f"{step_folder}: bench {bench} did not run at VCM {step:g} V at {', '.join(missing)}")
        grid[step] = runs
    return grid


def device(run):
    path = Path(run) / "post.log"
    match = DEVICE.search(path.read_text(errors="replace")) if path.exists() else None
    if not match:
        raise ResultError(f"{run}: names no device with the smallest saturation margin")
    return match.group(1)


def vcm_range(values, condition, centre=NOMINAL_VCM):
    """The unbroken run of VCM steps around centre where the condition holds at every corner.

    values is {vcm: {corner: value}}. Each end also gives the worst corner at the first
    step beyond it, or None where the run reaches the end of the sweep.
    """
    steps = sorted(values)
    good = [all(condition.holds(value) for value in values[step].values()) for step in steps]
    start = min(range(len(steps)), key=lambda k: abs(steps[k] - centre))
    if not math.isclose(steps[start], centre, abs_tol=1e-6):
        raise ResultError(f"the sweep has no step at VCM {centre} V")
    if not good[start]:
        corner = condition.worst(values[steps[start]])
        raise ResultError(f"{condition.label}: fails at VCM {centre} V ({corner}, {values[steps[start]][corner]:g} {condition.unit})")
    low = high = start
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(steps) - 1 and good[high + 1]:
        high += 1

    def bound(k):
        if k < 0 or k >= len(steps):
            return None
        failing = {corner: value for corner, value in values[steps[k]].items() if not condition.holds(value)}
        corner = condition.worst(failing)
        return Bound(steps[k], corner, failing[corner])

    return Range(steps[low], steps[high], bound(low - 1), bound(high + 1))


def condition_range(out, condition):
    grid = point_runs(Path(out) / condition.step, condition.bench)
    values = {step: {corner: results.figure(run, condition.figure) for corner, run in runs.items()} for step, runs in grid.items()}
    found = vcm_range(values, condition)
    if condition.names_device:
        named = [None if end is None else Bound(end.vcm, end.corner, end.value, device(grid[end.vcm][end.corner])) for end in (found.below, found.above)]
        found = Range(found.low, found.high, *named)
    return found, sorted(grid)


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text.replace("-", "−") if value < 0 else text


def sweep_text(steps):
    spacings = {round(1e3 * (b - a)) for a, b in zip(steps, steps[1:])}
    if len(spacings) == 1:
        return f"VCM {steps[0]:.2f} to {steps[-1]:.2f} V in {spacings.pop()} mV steps"
    return "VCM " + ", ".join(f"{step:.2f}" for step in steps) + " V"


def end_text(vcm, bound, condition):
    if bound is None:
        return f"{vcm:.2f} (end of the sweep)"
    device = f" {bound.device}" if bound.device else ""
    return (f"{vcm:.2f} ({bound.corner} fails at {bound.vcm:.2f} V,{device} "
            f"{number(bound.value, condition.digits)} {condition.unit})")


def rows(out, conditions=CONDITIONS):
    lines = []
    for condition in conditions:
        found, steps = condition_range(out, condition)
        run, netlist = RUN_LABELS[condition.step]
        lines.append(f"| {condition.label} | {end_text(found.low, found.below, condition)} | "
                     f"{end_text(found.high, found.above, condition)} | "
                     f"{run}, step {condition.step}, 5 corners, {sweep_text(steps)} | {netlist} |")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m datasheet.vcm BUILD_DATASHEET", file=sys.stderr)
        return 2
    try:
        print("\n".join(rows(Path(arguments[0]))))
    except ResultError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
