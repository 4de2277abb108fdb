#!/usr/bin/env python3
"""Refuse a run whose operating point is not the powered-up one."""
import re

from measure import waves

# ngspice 45 falls back to a transient operating point when gmin and source stepping
# fail, and says so only in its log. That point can leave the probe's blocking
# capacitors uncharged or a loop latched, and an AC run from it still prints a gain.
FALLBACK = ("Transient op started", "Transient op finished", "Transient op failed")

# Windows around the powered-up state over the corners and crossings. The replicas
# are judged by their gate drive VDD - O, which reads 406 to 477 mV over the five
# corners (ac bench), since the drawn output stage's devices can't be probed.
REPLICA_VSG_MV = (300.0, 650.0)
OUT_CM_ERROR_MV = 50.0
IN_CM_ERROR_MV = 25.0


def logged(text, name):
    """The last value that a run log prints under name."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise waves.MeasureError(f"the run log has no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise waves.MeasureError(f"the run log's {name} is {found[-1]!r}") from None


def read_log(folder):
    log = folder / "run.log"
    if not log.exists():
        raise waves.MeasureError(f"{log}: no run log")
    return log.read_text(errors="replace")


def check_powered(text, prefix="", inputs=True):
    """Raise unless the log shows a direct operating point in the powered-up state.

    A second macro in the same deck prints its figures under a prefix, and one whose
    pads are held by sources prints no input common mode (inputs=False).
    """
    for message in FALLBACK:
        if message.lower() in text.lower():
            raise waves.MeasureError(f"the operating point is a transient one (the log says '{message}')")
    replicas = [logged(text, prefix + name) for name in ("replica_n_vsg_mv", "replica_p_vsg_mv")]
    out_error = logged(text, prefix + "out_cm_error_mv")
    problems = [f"a replica's gate drive is {value:.3g} mV" for value in replicas
                if not REPLICA_VSG_MV[0] <= value <= REPLICA_VSG_MV[1]]
    if not abs(out_error) <= OUT_CM_ERROR_MV:
        problems.append(f"the output common mode is {out_error:.3g} mV off VCM")
    if inputs:
        in_error = logged(text, prefix + "in_cm_error_mv")
        if not abs(in_error) <= IN_CM_ERROR_MV:
            problems.append(f"the input common mode is {in_error:.3g} mV off VCM")
    if problems:
        which = f" of the {prefix.rstrip('_')} macro" if prefix else ""
        raise waves.MeasureError(f"not the powered-up state{which}: " + ", ".join(problems))


def measure(folder):
    check_powered(read_log(folder))


if __name__ == "__main__":
    waves.main(measure)
