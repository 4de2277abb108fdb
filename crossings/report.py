#!/usr/bin/env python3
"""Write doc/crossings.md from the runs that make crossings leaves in build/crossings."""
import re
import sys
from pathlib import Path

# step: what make crossings runs in it by default
STEPS = {
    "corners": "ac, stability, startup, testpath and noise at the eight crossing corners",
    "vcm": "ac, stability and thd (with and without the common-mode tone) with VCM at 0.35 and 0.50 V, at ss_cold and ff_hot",
    "samples": "cmrr and thd on the 30 mismatch samples at ss_cold",
    "margins": "margins with --schematic at the five locked corners",
    "straps": "ac at the five locked corners with the drawn blocks extracted with their wiring resistance (crossings/straps.toml)",
}

# steps that run a configuration of their own
CONFIGS = {"straps": "crossings/straps.toml"}

# bench: the figures that its table shows
FIGURES = {
    "ac": ["gain_10k", "bw_mhz", "peaking_db", "sat_margin_mv", "out_cm", "replica_n_vsg_mv"],
    "stability": ["pm_input_deg", "pm_output_deg", "pm_cmfb_deg", "opamp_cm_peak_db", "t_input_10k"],
    "startup": ["settle_us", "settle_out_cm_fast_from_ramp_start_us", "settle_out_cm_slow_from_ramp_start_us"],
    "testpath": ["ratio", "direct_gain"],
    "noise": ["vn_100k", "vn_1k", "vn_10k", "vn_1m", "vn_int_uv"],
    "cmrr": ["cmrr_1m_db", "input_offset_uv"],
    "thd": ["thd_dbc", "thd_cm_dbc"],
    "margins": ["sat_margin_mv", "sat_devices"],
}

FIGURE = re.compile(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")
WORST = re.compile(r"(?m)^smallest saturation margin: (\S+)")


def figures(run):
    """Every "name = value" that a run's deck and post printed, the post's last."""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if path.exists():
            for name, value in FIGURE.findall(path.read_text(errors="replace")):
                found[name] = value
    post = run / "post.log"
    if post.exists():
        worst = WORST.search(post.read_text(errors="replace"))
        if worst:
            found["worst device"] = worst.group(1)
    return found


def netlist(step_folder):
    """Which blocks ran extracted, from the netlists that signoff wrote for the step:
    NAME.schematic.spice is a schematic, and a netlist whose first line says that it
    was extracted is the drawn block."""
    files = sorted((step_folder / "netlists").glob("cfia_*.spice"))
    if not files:
        return "unknown"
    extracted = []
    for path in files:
        if path.name.endswith(".schematic.spice"):
            continue
        with path.open(errors="replace") as netlist_file:
            first = netlist_file.readline().lower()
        if "extracted" not in first:
            return "unknown"
        extracted.append(path.name.split(".")[0])
    if not extracted:
        return "schematic"
    return ", ".join(extracted) + " extracted, the rest schematic"


def summaries(log_text):
    """What signoff sim printed for each run, by bench and run folder name: its run
    name as printed, and its failure or an empty string.

    A run that worked is summarised as "BENCH RUN: name=value, ...", and one that
    failed as "BENCH RUN: what went wrong".
    """
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^(\w+) ([^:]+): (.+)$", line)
        if not match or line.startswith(("row ", "Not a sign-off")):
            continue
        bench, run, rest = match.groups()
        found[bench, re.sub(r"[ =]", "_", run)] = (run, "" if re.match(r"^\w+=", rest) else rest)
    return found


def own_failure(run):
    """A mismatch sample has no summary line of its own, so its logs are read."""
    for log, pattern in (("run.log", r"(?m)^Error.*$"), ("post.log", r"(?m)^error:.*$")):
        path = run / log
        if not path.exists():
            return f"no {log}"
        found = re.search(pattern, path.read_text(errors="replace"))
        if found:
            return found.group(0)
    return ""


def value(text):
    try:
        number = float(text)
    except ValueError:
        return text
    return f"{number:.4g}"


def step_section(build, step):
    folder = build / step
    status_file, log_file = build / f"{step}.status", build / f"{step}.log"
    lines = [f"## {step}", "", f"By default this step runs {STEPS[step]}."]
    if not status_file.exists() or not log_file.exists():
        return lines + ["", "This step was not run for this record.", ""]
    status = status_file.read_text().strip()
    log_text = log_file.read_text(errors="replace")
    args_file = build / f"{step}.args"
    ran = args_file.read_text().strip() if args_file.exists() else "unknown"
    kind = netlist(folder)
    config = CONFIGS.get(step, "crossings/crossings.toml")
    lines += [f"This record ran `signoff sim {config} {ran}` (netlist: {kind}), "
              f"and signoff sim exited with {status}.", ""]
    printed = summaries(log_text)

    benches = sorted(path for path in (folder / "spec").glob("*") if path.is_dir())
    if not benches:
        lines += ["No run folder was written. The end of the log reads:", "", "```"]
        lines += log_text.strip().splitlines()[-10:] + ["```", ""]
        return lines
    for bench in benches:
        names = FIGURES.get(bench.name, [])
        extra = ["worst device"] if bench.name in ("ac", "margins") else []
        lines += [f"### {bench.name}", ""]
        lines.append("| Run | Netlist | " + " | ".join(names + extra) + " | Failure |")
        lines.append("|---|---|" + "---|" * (len(names) + len(extra)) + "---|")
        runs = sorted((path for path in bench.iterdir() if path.is_dir()), key=run_order)
        for run in runs:
            name, failure = printed.get((bench.name, run.name), (None, None))
            if name is None:
                name, failure = run.name.replace("_sample_", " sample "), own_failure(run)
            if failure:
                cells = ["refused" if "powered-up" in failure or "transient" in failure else "failed"] * len(names + extra)
            else:
                found = figures(run)
                cells = [value(found.get(name, "none")) for name in names + extra]
            lines.append(f"| {bench.name} {name} | {kind} | " + " | ".join(cells) + f" | {failure} |")
        lines.append("")

    rows = [line for line in log_text.splitlines() if line.startswith("row ")]
    if rows:
        lines.append("Rows against the specification's limits, as signoff sim printed them.")
        if "extracted" in kind:
            lines[-1] += (" Its row lines say 'on the schematic' even where a block ran extracted; "
                          f"the netlist that ran is {kind}.")
        lines.append("")
        lines += [f"- {line[4:]}" for line in rows] + [""]
    return lines


def run_order(path):
    match = re.search(r"_sample_(\d+)$", path.name)
    return (path.name[:match.start()], int(match.group(1))) if match else (path.name, 0)


def main():
    build, output = Path(sys.argv[1]), Path(sys.argv[2])
    lines = [
        "# Crossing runs",
        "",
        "Generated by crossings/report.py from the runs of `make crossings` (configuration crossings/crossings.toml, and crossings/straps.toml in the straps step, whose drawn blocks carry their wiring resistance); "
        "do not edit by hand. Every figure names its bench, its run (corner, parameter or mismatch sample) and its netlist. "
        "A figure shown as none was not printed by that run, and a run that failed says why.",
        "",
    ]
    for step in STEPS:
        lines += step_section(build, step)
    output.write_text("\n".join(lines).rstrip() + "\n")


if __name__ == "__main__":
    main()
