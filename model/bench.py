#!/usr/bin/env python3
"""Model bench: block runs at one corner, the fit, and the model against the transistors."""
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from measure import operating, waves
from measure.waves import MeasureError
from model import fit

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
OSDI = ROOT / "build" / "model" / "coquia.osdi"
KIT_OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# The cmrr bench's mismatch samples, which signoff seeds 1 to 30
CMRR_SAMPLES = range(1, 31)

# Powered-up windows, read from ports and labelled nets only because extraction
# renumbers the drawn blocks' devices. The five corners give 406 to 477 mV on O1 and
# 0.52 to 1.29 mA.
SUPPLY_MA = (0.3, 2.0)

NOISE_FREQUENCY = 100e3
TIMEOUT_S = 900

# Powered-up window of cfia_demod with its bias cell, DEMOD and both LOs high
DEMOD_SUPPLY_UA = (30.0, 600.0)
DEMOD_CM_ERROR_MV = 50.0

# The model's channel corner must come back from its own AC run within this share
CORNER_TOLERANCE = 0.02

# Largest time steps of the demodulator reads. The transistors move by 0.002 deg and
# 0.03% from 5 ns to 1 ns. The model takes far longer steps than they do, and its
# small quadrature reading is off by 0.01 deg at 0.2 ns and by 0.001 deg at 0.1 ns
# against 0.05 ns, so it runs at 0.1 ns.
TRANSISTOR_STEP = "5n"
MODEL_STEP = "0.1n"


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    found = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(found[name]).is_file():
            raise MeasureError(f"{name} names {found[name]}, which does not exist")
    return found


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and the sample's seed."""
    lines, seeds = [], 0
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and re.fullmatch(r"(mos|res|cap|hbt)_[a-z]+", words[2], re.I):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
        elif words and words[0].lower() in (".option", ".options") and re.search(r"\bseed=\d+", line, re.I):
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line, flags=re.I)
            seeds += 1
        lines.append(line)
    if seeds != 1:
        raise MeasureError(f"the header sets the seed {seeds} times, not once")
    if not any(line.split()[2].endswith("_mismatch") for line in lines if line.lower().startswith(".lib") and len(line.split()) == 3):
        raise MeasureError("the header names no kit section with a mismatch variant")
    return "\n".join(lines)


def check_powered(text, prefix="", inputs=True):
    """The rig's powered-up check, and the supply current in its window.

    The pad-driven macro prints its figures under the prefix pad_, and has no input
    common mode of its own (inputs=False).
    """
    operating.check_powered(text, prefix, inputs)
    supply = operating.logged(text, prefix + "supply_ma")
    if not SUPPLY_MA[0] <= supply <= SUPPLY_MA[1]:
        which = f" of the {prefix.rstrip('_')} macro" if prefix else ""
        raise MeasureError(f"not the powered-up state{which}: the supply carries {supply:.4g} mA")


def states(text):
    """Log sections of each operating point, split at its first printed figure."""
    parts = re.split(r"(?m)^(?=replica_n_vsg_mv\s*=)", text)
    return parts[1:]


def cpu_seconds():
    """CPU time of this process and of the simulators that it has waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in KIT_OSDI:
        path = kit / f"{name}.osdi"
        if not path.is_file():
            raise MeasureError(f"{path}: the kit's compiled model is missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_deck(folder, template, name, **fields):
    text = (DECKS / template).read_text()
    fields.setdefault("ROOT", str(ROOT))
    fields.setdefault("STDCELL", str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise MeasureError(f"{template}: {', '.join(left)} left unfilled")
    path = folder / name
    path.write_text(text)
    return path


def simulate(folder, deck):
    """Run one deck in batch mode; a nonzero exit or any error line fails it."""
    log = deck.with_suffix(".log")
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck.name} ran past {TIMEOUT_S} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    print(f"{deck.name} ran for {time.monotonic() - start:.1f} s")
    errors = [line for line in text.split("\n") if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or errors:
        shown = "; ".join(errors[:3]) or f"exit status {done.returncode}"
        raise MeasureError(f"{deck.name} failed ({shown}), see {log}")
    return text


def nodesets(path):
    """.nodeset lines from wrnodev's .ic lines: all, and the rig's alone."""
    if not path.is_file():
        raise MeasureError(f"{path}: the operating point was not written")
    every, rig = [], []
    for line in path.read_text().split("\n"):
        found = re.fullmatch(r"\.ic v\((\S+)\) = (\S+)", line.strip())
        if not found:
            continue
        entry = f".nodeset v({found.group(1)}) = {found.group(2)}"
        every.append(entry)
        if not found.group(1).lower().startswith(("pad_", "xpad.")):
            rig.append(entry)
    if len(rig) < 100 or len(rig) == len(every):
        raise MeasureError(f"{path}: {len(every)} nodes, {len(rig)} of them the rig's")
    return "\n".join(every) + "\n", "\n".join(rig) + "\n"


def figures(folder, prefix=""):
    """Gain, bandwidth and noise of one run through the rig, and its tables."""
    dm = waves.read_table(folder / f"{prefix}ac_dm.txt")
    cm = waves.read_table(folder / f"{prefix}ac_cm.txt")
    noise = waves.read_table(folder / f"{prefix}noise.txt")
    frequency = waves.column(dm, "frequency").real
    if not np.allclose(frequency, waves.column(cm, "frequency").real):
        raise MeasureError("the differential and common-mode sweeps differ")
    response = waves.column(dm, "vout")
    found = {
        "gain_10k": fit.gain_at(frequency, response),
        "bw_mhz": fit.bandwidth(frequency, response) / 1e6,
        "vn_100k": np.interp(math.log(NOISE_FREQUENCY), np.log(waves.column(noise, "frequency").real),
                             waves.column(noise, "inoise_spectrum").real) * 1e9,
    }
    return found, frequency, dm, cm, noise


def model_line(parameters):
    return " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def run_model(folder, header, parameters, name):
    deck = write_deck(folder, "model.spice", f"{name}.sp", HEADER=header, OSDI=OSDI, PARAMETERS=model_line(parameters),
                      PREFIX=f"{name}_")
    return simulate(folder, deck)


def stages(folder, header, held):
    """Transconductance and transresistance of the two stages, each on its own."""
    state = (DECKS / "state.spice").read_text()
    deck = write_deck(folder, "stages.spice", "stages.sp", HEADER=header, STATE=state, NODESET="nodeset_rig.spice",
                      HELD=f"{held:.6f}")
    text = simulate(folder, deck)
    # the whole log too, because a fallback's message comes before its point's figures
    check_powered(text)
    found = states(text)
    if len(found) != 2:
        raise MeasureError(f"the stage runs printed {len(found)} operating points, not 2")
    for text in found:
        check_powered(text)
    transresistance = waves.read_table(folder / "transresistance.txt")
    transconductance = waves.read_table(folder / "transconductance.txt")
    frequency = waves.column(transresistance, "frequency").real
    if not np.allclose(frequency, waves.column(transconductance, "frequency").real):
        raise MeasureError("the two stage runs have different sweeps")
    return (frequency, waves.column(transconductance, "current") / waves.column(transconductance, "vpads"),
            waves.column(transresistance, "vout"))


def check_demod_powered(text):
    """Refuse a demodulator run whose operating point is not the powered-up one."""
    for message in operating.FALLBACK:
        if message.lower() in text.lower():
            raise MeasureError(f"the demodulator's operating point is a transient one (the log says '{message}')")
    supply = operating.logged(text, "demod_supply_ua")
    problems = [] if DEMOD_SUPPLY_UA[0] <= supply <= DEMOD_SUPPLY_UA[1] else [f"the supply carries {supply:.4g} uA"]
    for channel in ("i", "q"):
        error = operating.logged(text, f"demod_{channel}_cm_error_mv")
        if not abs(error) <= DEMOD_CM_ERROR_MV:
            problems.append(f"the {channel.upper()} outputs sit {error:.3g} mV off VCM")
    if problems:
        raise MeasureError("not the powered-up state of the demodulator: " + ", ".join(problems))


def demodulator(folder, template, prefix, max_step, **fields):
    """One demodulator run: its reading at 1 MHz, the figures, and each channel's corner."""
    reads = (DECKS / "demod_reads.spice").read_text().replace("@PREFIX@", prefix).replace("@MAX_STEP@", max_step)
    deck = write_deck(folder, template, f"{prefix}demod.sp", READS=reads, **fields)
    text = simulate(folder, deck)
    amplitude, frequency = operating.logged(text, "demod_amplitude"), operating.logged(text, "demod_frequency")
    reading = fit.demod_reading(text)
    table = waves.read_table(folder / f"{prefix}demod_ac.txt")
    sweep = waves.column(table, "frequency").real
    drive = waves.column(table, "v_in")
    found = {"amplitude_v": amplitude, "frequency_hz": frequency, "reading_v": vars(reading),
             **fit.demod_channels(reading, amplitude), **fit.demod_figures(reading, amplitude),
             "corner_i_hz": fit.demod_corner(sweep, waves.column(table, "i_out") / drive),
             "corner_q_hz": fit.demod_corner(sweep, waves.column(table, "q_out") / drive)}
    return found, text


def worst_cmrr(folder, header_text):
    """CMRR at 1 MHz of each of the cmrr bench's mismatch samples, and the worst."""
    state = (DECKS / "state.spice").read_text()
    samples = {}
    for seed in CMRR_SAMPLES:
        header = folder / f"sample_{seed}_header.spice"
        header.write_text(mismatch_header(header_text, seed))
        deck = write_deck(folder, "cmrr.spice", f"cmrr_{seed}.sp", HEADER=header, STATE=state, NODESET="nodeset_rig.spice")
        text = simulate(folder, deck)
        check_powered(text)
        differential, common = operating.logged(text, "gdm_1m"), operating.logged(text, "gcm_1m")
        if not (differential > 0 and common > 0):
            raise MeasureError(f"sample {seed} has a gain of zero at 1 MHz")
        samples[seed] = 20 * math.log10(differential / common)
    return worst_sample(samples), samples


def worst_sample(samples):
    """The sample of the lowest CMRR, as (seed, dB)."""
    if not samples:
        raise MeasureError("no CMRR samples")
    seed = min(samples, key=samples.get)
    return seed, samples[seed]


def characterise(env):
    """Block runs, fit and model run at the corner of env; returns the record."""
    folder = Path(env["SIGNOFF_DIR"])
    corner = env["SIGNOFF_CORNER"]
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: build it with 'make model'")
    spiceinit(folder)
    started = cpu_seconds()

    # operating point
    write_deck(folder, "netlists.spice", "netlists.sp", NETLIST=env["SIGNOFF_NETLIST"])
    state = (DECKS / "state.spice").read_text() + (DECKS / "state_pads.spice").read_text()
    deck = write_deck(folder, "operating.spice", "operating.sp", HEADER=env["SIGNOFF_HEADER"], STATE=state)
    text = simulate(folder, deck)
    check_powered(text)
    check_powered(text, prefix="pad_", inputs=False)
    held = operating.logged(text, "out_cm_v")
    nodeset, rig_nodeset = nodesets(folder / "operating.txt")
    (folder / "nodeset.spice").write_text(nodeset)
    (folder / "nodeset_rig.spice").write_text(rig_nodeset)

    # whole macro through the probe: the comparison, noise and pads
    deck = write_deck(folder, "blocks.spice", "blocks.sp", HEADER=env["SIGNOFF_HEADER"], STATE=state, NODESET="nodeset.spice",
                      PREFIX="")
    text = simulate(folder, deck)
    check_powered(text)
    check_powered(text, prefix="pad_", inputs=False)
    transistor, frequency, dm, cm, noise = figures(folder)

    # stages
    stage_frequency, transconductance, transresistance = stages(folder, env["SIGNOFF_HEADER"], held)
    if not np.allclose(stage_frequency, frequency):
        raise MeasureError("the stage runs and the macro's run have different sweeps")
    macro = waves.column(dm, "vout") / waves.column(dm, "vpads")
    product = fit.gain_at(frequency, transconductance * transresistance) / fit.gain_at(frequency, macro)
    if abs(product - 1) > 0.01:
        raise MeasureError(f"the two stages give {product:.4f} times the macro's gain at 10 kHz, so they are not its stages")
    gm, f_gm, q_gm = fit.fit_section(frequency, transconductance)
    rt, f_rt, q_rt = fit.fit_section(frequency, transresistance)
    if gm * rt < 0:
        raise MeasureError("the stages' signs make an inverting macro")

    # demodulator block
    demod, demod_log = demodulator(folder, "demod_transistors.spice", "", TRANSISTOR_STEP, HEADER=env["SIGNOFF_HEADER"],
                                   NETLIST=env["SIGNOFF_NETLIST"])
    check_demod_powered(demod_log)
    demod_corner = (demod["corner_i_hz"] + demod["corner_q_hz"]) / 2

    # mismatch samples
    (cmrr_seed, cmrr), samples = worst_cmrr(folder, Path(env["SIGNOFF_HEADER"]).read_text())
    transistor["cmrr_1m_db"] = cmrr

    white, corner_hz = fit.fit_noise(waves.column(noise, "frequency").real, waves.column(noise, "inoise_spectrum").real)
    capacitance = fit.pad_capacitances(frequency, waves.column(dm, "ipad_p"), waves.column(dm, "ipad_n"),
                                       waves.column(cm, "ipad_p"), waves.column(cm, "ipad_n"))
    parameters = {"gm": abs(gm), "f_gm": f_gm, "q_gm": q_gm, "rt": abs(rt), "f_rt": f_rt, "q_rt": q_rt, "cmrr_db": cmrr,
                  "vn_white": white, "f_corner": corner_hz, **capacitance,
                  "out_cm_offset": operating.logged(text, "out_cm_offset_mv") * 1e-3,
                  "idd": operating.logged(text, "supply_ma") * 1e-3,
                  **fit.demod_parameters(demod, demod["frequency_hz"], demod_corner)}

    # model in the same surroundings
    run_model(folder, env["SIGNOFF_HEADER"], parameters, "model")
    model, model_frequency, model_dm, model_cm, _ = figures(folder, "model_")
    if not np.allclose(model_frequency, frequency):
        raise MeasureError("the model's sweep differs from the transistors'")
    model["cmrr_1m_db"] = fit.cmrr_db(model_frequency, waves.column(model_dm, "vout"), waves.column(model_cm, "vout"))
    returned = fit.pad_capacitances(model_frequency, waves.column(model_dm, "ipad_p"), waves.column(model_dm, "ipad_n"),
                                    waves.column(model_cm, "ipad_p"), waves.column(model_cm, "ipad_n"))
    for name, value in returned.items():
        if not math.isclose(value, capacitance[name], rel_tol=1e-3):
            raise MeasureError(f"the model gives {name} = {value:.4g} F against its parameter {capacitance[name]:.4g} F")
    comparison = fit.compare(frequency, waves.column(model_dm, "vout"), waves.column(dm, "vout"))

    # the model's demodulator with the block runs' drive
    model_demod, _ = demodulator(folder, "demod_model.spice", "model_", MODEL_STEP, HEADER=env["SIGNOFF_HEADER"], OSDI=OSDI,
                                 PARAMETERS=model_line(parameters))
    for channel in ("i", "q"):
        returned = model_demod[f"corner_{channel}_hz"]
        if abs(returned / demod_corner - 1) > CORNER_TOLERANCE:
            raise MeasureError(f"the model's {channel.upper()} channel has its corner at {returned:.4g} Hz "
                               f"against its parameter {demod_corner:.4g} Hz")

    cmrr_source = (f"cmrr_db is the worst of the cmrr bench's mismatch samples {CMRR_SAMPLES[0]} to {CMRR_SAMPLES[-1]} "
                   f"at {corner}: sample {cmrr_seed}, {cmrr:.2f} dB, from an AC run at 1 MHz")
    record = {
        "corner": corner,
        "netlist": "transistors as signoff hands them to the bench",
        "parameters": parameters,
        "cmrr_source": cmrr_source,
        "cmrr_samples_db": samples,
        "cmrr_seed": cmrr_seed,
        "transistors": transistor,
        "model": model,
        "comparison": comparison,
        "demod": {"transistors": demod, "model": model_demod},
        "cpu_s": cpu_seconds() - started,
    }
    (folder / "coquia_params.json").write_text(json.dumps(record, indent=2) + "\n")
    print(cmrr_source)
    print(f"fitted at {corner}: " + model_line(parameters))
    print(f"parameters written to {folder / 'coquia_params.json'}")
    return record


def bench():
    started = time.monotonic()
    record = characterise(environment())
    transistor, model, parameters, comparison = record["transistors"], record["model"], record["parameters"], record["comparison"]
    demod = record["demod"]
    waves.report(**comparison,
                 model_gain_10k=model["gain_10k"], gain_10k=transistor["gain_10k"],
                 model_vn_100k=model["vn_100k"], vn_100k=transistor["vn_100k"],
                 model_cmrr_1m_db=model["cmrr_1m_db"], cmrr_1m_db=transistor["cmrr_1m_db"], cmrr_seed=record["cmrr_seed"],
                 gm_ms=parameters["gm"] * 1e3, f_gm_mhz=parameters["f_gm"] / 1e6, q_gm=parameters["q_gm"],
                 rt_kohm=parameters["rt"] / 1e3, f_rt_mhz=parameters["f_rt"] / 1e6, q_rt=parameters["q_rt"],
                 vn_white_nv=parameters["vn_white"] * 1e9, f_corner_khz=parameters["f_corner"] / 1e3,
                 demod_phase_model_deg=demod["model"]["phase_error_deg"],
                 demod_phase_transistors_deg=demod["transistors"]["phase_error_deg"],
                 demod_conversion_model=demod["model"]["conversion"],
                 demod_conversion_transistors=demod["transistors"]["conversion"],
                 demod_iq_mismatch_model_pct=demod["model"]["iq_mismatch_pct"],
                 demod_iq_mismatch_transistors_pct=demod["transistors"]["iq_mismatch_pct"],
                 f_demod_khz=parameters["f_demod"] / 1e3,
                 cpu_s=record["cpu_s"], wall_s=time.monotonic() - started)


def main():
    try:
        bench()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
