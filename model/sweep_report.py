#!/usr/bin/env python3
"""Write doc/sweep.md and build/sweep/sweep.csv from a run of make sweep, failures too."""
import csv
import json
import math
import shutil
import sys
from pathlib import Path

from model import sweep, tissue

SHOWN = (1e3, 10e3, 100e3, 1e6, 10e6)
DEMOD_SHOWN = (1e3, 3.16228e3, 10e3, 31.6228e3, 100e3, 316.228e3, 1e6)


def hertz(frequency):
    return f"{frequency / 1e6:.3g} MHz" if frequency >= 1e6 else f"{frequency / 1e3:.3g} kHz"


def read_rows(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != sweep.COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}")
        rows = list(reader)
    for row in rows:
        for name in sweep.NUMBERS:
            float(row[name])
        if row["netlist"] not in ("model", "extracted") or row["calibration"] not in sweep.CALIBRATIONS:
            raise ValueError(f"{path}: a row of netlist {row['netlist']!r}, calibration {row['calibration']!r}")
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def pick(rows, tissue_name, frequency, netlist, calibration):
    for row in rows:
        if (row["tissue"], row["netlist"], row["calibration"]) == (tissue_name, netlist, calibration) \
                and abs(float(row["frequency_hz"]) / frequency - 1) < 1e-6:
            return row
    return None


def cole_table():
    lines = ["| Tissue | Value | Figure | Source |", "|---|---|---|---|"]
    units = {"rho_zero": ("resistivity at low frequency", "Ω·m"), "rho_infinity": ("resistivity at high frequency", "Ω·m"),
             "f_c": ("characteristic frequency", "kHz"), "alpha": ("dispersion exponent α", "")}
    for cole in tissue.TISSUES:
        for key, (label, unit) in units.items():
            value = getattr(cole, key)
            shown = f"{value / 1e3:g} kHz" if key == "f_c" else f"{value:g} {unit}".strip()
            lines.append(f"| {cole.name} | {label} | {shown} | {cole.sources[key]} |")
    return "\n".join(lines)


def demodulated(rows):
    lines = ["| Tissue | Frequency | True | Read | Error |", "|---|---|---|---|---|"]
    for cole in tissue.TISSUES:
        for frequency in DEMOD_SHOWN:
            found = pick(rows, cole.name, frequency, "model", "demodulated")
            if found is None:
                lines.append(f"| {cole.name} | {hertz(frequency)} | missing | | |")
                continue
            lines.append(f"| {cole.name} | {hertz(frequency)} | {float(found['true_ohm']):.1f} Ω, {float(found['true_deg']):.2f}° "
                         f"| {float(found['measured_ohm']):.1f} Ω, {float(found['measured_deg']):.2f}° "
                         f"| {float(found['error_pct']):+.2f}%, {float(found['error_deg']):+.2f}° |")
    return "\n".join(lines)


def worst_demodulated(rows):
    """Largest magnitude and phase errors of the demodulated reads, each with its tissue and frequency."""
    found = [row for row in rows if row["netlist"] == "model" and row["calibration"] == "demodulated"]
    if not found:
        return None
    magnitude = max(found, key=lambda row: abs(float(row["error_pct"])))
    phase = max(found, key=lambda row: abs(float(row["error_deg"])))
    return (f"Over all {len(found) // len(tissue.TISSUES)} frequencies the largest magnitude error is "
            f"{float(magnitude['error_pct']):+.2f}% ({magnitude['tissue']}, {hertz(float(magnitude['frequency_hz']))}) and the "
            f"largest phase error {float(phase['error_deg']):+.2f}° ({phase['tissue']}, {hertz(float(phase['frequency_hz']))}).")


def against_output(rows):
    """Largest difference between the demodulated reads and the output's calibrated AC reads at their common points."""
    differences = []
    for row in rows:
        if row["netlist"] != "model" or row["calibration"] != "demodulated":
            continue
        output = pick(rows, row["tissue"], float(row["frequency_hz"]), "model", "calibrated")
        if output is not None:
            differences.append((abs(float(row["error_pct"]) - float(output["error_pct"])),
                                abs(float(row["error_deg"]) - float(output["error_deg"]))))
    if not differences:
        return None
    return (f"At the {len(differences) // len(tissue.TISSUES)} frequencies that both sweeps share, the demodulated reads "
            f"differ from the calibrated reads of the output (next section) by at most "
            f"{max(pct for pct, _ in differences):.3f}% and {max(deg for _, deg in differences):.3f}°. The error that is left "
            "is therefore the path's own, which the ratio to the calibration resistor does not cancel, and not the "
            "demodulator's.")


def demod_parameters(path):
    """The run's fitted demodulator parameters as a table, from its coquia_params.json."""
    record = json.loads(path.read_text())
    parameters = record["parameters"]
    values = [parameters[name] for name in ("conversion_i", "conversion_q", "delay_i", "delay_q", "f_demod")]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"{path}: a demodulator parameter is not a number")
    conversion_i, conversion_q, delay_i, delay_q, corner = values
    return "\n".join([
        "| Parameter | I channel | Q channel |", "|---|---|---|",
        f"| conversion | {conversion_i:.4f} | {conversion_q:.4f} |",
        f"| delay (negative for a lead) | {delay_i * 1e12:.0f} ps | {delay_q * 1e12:.0f} ps |",
        f"| low-pass corner | {corner / 1e3:.1f} kHz | {corner / 1e3:.1f} kHz |"])


def results(rows):
    lines = ["| Tissue | Frequency | True | Nominal gain | Error | Calibrated | Error |", "|---|---|---|---|---|---|---|"]
    for cole in tissue.TISSUES:
        for frequency in SHOWN:
            nominal = pick(rows, cole.name, frequency, "model", "nominal")
            calibrated = pick(rows, cole.name, frequency, "model", "calibrated")
            if nominal is None or calibrated is None:
                lines.append(f"| {cole.name} | {hertz(frequency)} | missing | | | | |")
                continue
            lines.append(f"| {cole.name} | {hertz(frequency)} | {float(nominal['true_ohm']):.1f} Ω, {float(nominal['true_deg']):.2f}° "
                         f"| {float(nominal['measured_ohm']):.1f} Ω, {float(nominal['measured_deg']):.2f}° "
                         f"| {float(nominal['error_pct']):+.2f}%, {float(nominal['error_deg']):+.2f}° "
                         f"| {float(calibrated['measured_ohm']):.1f} Ω, {float(calibrated['measured_deg']):.2f}° "
                         f"| {float(calibrated['error_pct']):+.2f}%, {float(calibrated['error_deg']):+.2f}° |")
    return "\n".join(lines)


def comparison(rows):
    lines = ["| Tissue | Frequency | Reconstruction | Model error | Extracted error |", "|---|---|---|---|---|"]
    for cole in tissue.TISSUES:
        for frequency in sweep.TRANSISTOR_FREQUENCIES:
            for calibration in ("nominal", "calibrated"):
                model = pick(rows, cole.name, frequency, "model", calibration)
                extracted = pick(rows, cole.name, frequency, "extracted", calibration)
                if model is None or extracted is None:
                    lines.append(f"| {cole.name} | {hertz(frequency)} | {calibration} | missing | missing |")
                    continue
                lines.append(f"| {cole.name} | {hertz(frequency)} | {calibration} "
                             f"| {float(model['error_pct']):+.2f}%, {float(model['error_deg']):+.2f}° "
                             f"| {float(extracted['error_pct']):+.2f}%, {float(extracted['error_deg']):+.2f}° |")
    return "\n".join(lines)


def report(build, document):
    run = build / "run" / "spec" / "sweep" / "tt"
    status_file = build / "run.status"
    status = status_file.read_text().strip() if status_file.exists() else "missing"
    problems = []
    if status != "0":
        problems.append(f"`signoff sim model/sweep.toml sweep --corner tt` exited with status {status}")
    rows = None
    try:
        rows = read_rows(run / "sweep.csv")
        shutil.copy(run / "sweep.csv", build / "sweep.csv")
    except (OSError, ValueError) as error:
        problems.append(f"no usable sweep table ({error})")
        (build / "sweep.csv").unlink(missing_ok=True)
    log = build / "run.log"
    errors = [line for line in (log.read_text(errors="replace").split("\n") if log.exists() else []) if "error" in line.lower()]

    parameters = None
    try:
        parameters = demod_parameters(run / "coquia_params.json")
    except (OSError, ValueError, KeyError) as error:
        problems.append(f"no fitted demodulator parameters ({error})")

    level_largest, level_label = tissue.worst_largest_input()
    level_peak = tissue.peak_input(sweep.FREQUENCIES)
    text = [
        "<!-- generated by make sweep (model/sweep_report.py); do not edit -->",
        "# Spectroscopy sweep",
        "",
        "The sweep reads a tissue's impedance the way the system will, through the fitted model of the macro and its "
        "demodulator. The model stands behind the probe model of benches/probe.spice on a tetrapolar tissue model. A current "
        f"of {tissue.EXCITATION_A * 1e6:g} µA peak enters through the outer electrodes and the sensing electrodes feed the "
        "macro. The transfer impedance between the sensing electrodes is the tissue's resistivity times 1/(2πr) with the "
        f"electrode spacing r = {tissue.SPACING_M * 1e3:g} mm (equation 61 in section 4.1.1 of the thesis \"Design of an "
        "instrumentation amplifier in CMOS technology for the application of electrical bioimpedance spectroscopy\", whose "
        "resistivities it quotes from Olarte et al.). The two outer gaps of the probe carry the same impedance as the inner "
        "one, which is an assumption of uniform tissue.",
        "",
        "A Cole element has no SPICE equivalent, so at each frequency every gap is a series R and C with exactly the Cole "
        "impedance there. The model was fitted at tt in the same run (bench sweep of model/sweep.toml, the model bench's "
        "block runs with cfia_input, cfia_output and cfia_cmfb extracted), and its demodulator came out as below.",
        "",
        parameters or "The fitted parameters are missing.",
        "",
        "## Reading",
        "",
        f"Each of the {len(sweep.DEMOD_FREQUENCIES)} frequencies from 1 kHz to 1 MHz (four a decade) is read twice, once "
        f"with the {tissue.CALIBRATION_OHM:g} Ω calibration resistor as the load and once with each tissue, and every read is "
        "a transient run of its own. Ideal LO_I and LO_Q drive the model with 1 ns edges. LO_I is high while the excitation "
        "is positive and LO_Q lags it by a quarter period. The excitation runs at half amplitude for its first half period, "
        "so that the tissue's capacitors swing about zero from then on. A read then waits "
        f"{sweep.SETTLE_CONSTANTS:g} filter time constants and averages I and Q over whole periods, at least "
        f"{sweep.LEAST_WINDOW_S * 1e6:g} µs of them, with time steps of at most a {sweep.STEPS_PER_PERIOD}th of a period. "
        "The impedance is Z = Rcal·(I − jQ)/(Ical − jQcal). The model has no offset, so each point is read once with POL "
        "low rather than as the half difference of two POL reads. Errors are against the true Cole impedance.",
        "",
        "The same model is also run as before on its output alone, as one-point AC runs from 1 kHz to 10 MHz (41 points), "
        f"with the impedance taken with the nominal gain of {tissue.NOMINAL_GAIN:g} V/V or against the calibration resistor. "
        "Three of those points also run on the transistors.",
        "",
        "## Level",
        "",
        "The sweep runs a linear model, so it can't show distortion, and its excitation must keep the transistors linear. "
        "The thesis drives 10 µA, which puts 24.6 mV peak on the inputs at 1 kHz on healthy tissue, while the datasheet's THD "
        "curve (ds thd) already reads −37 dBc at tt and −28 dBc at ss_cold for 23 mV. make sweep therefore refuses an "
        "excitation whose largest peak between the sensing electrodes, over both tissues, the calibration resistor and every "
        "frequency, is above the smallest largest input for −40 dBc THD that the datasheet's generated table gives. "
        f"With {tissue.EXCITATION_A * 1e6:g} µA the peak is {level_peak * 1e3:.2f} mV, against {level_largest * 1e3:.1f} mV "
        f"(ds thd, {level_label}, read from the datasheet's table of figures).",
        "",
        "## Tissue",
        "",
        "Only the two extreme resistivities come from a document. Every value marked as an assumption was chosen here to "
        "put the dispersions below 1 MHz, and must be replaced by measured Cole parameters before the sweep says anything "
        "about a diagnosis. Brown et al., \"Relation between tissue structure and imposed electrical current flow in cervical "
        "neoplasia\" (The Lancet, 2000) and Jones et al., \"Modelling of epithelial tissue impedance measured using three "
        "different designs of probe\" (Physiological Measurement, 2003) are cited by the thesis but were not read for these "
        "values.",
        "",
        cole_table(),
        "",
    ]
    if problems:
        text += ["## Failures", "", "This run did not complete, so the tables below are partial or empty.", ""]
        text += [f"- {problem}" for problem in problems]
        text += [f"- `{line.strip()}`" for line in errors[:10]]
        text.append("")
    if rows is not None:
        text += [
            "## Impedance through the demodulator",
            "",
            "Model fitted at tt, read through its demodulator against the calibration resistor (bench sweep of "
            "model/sweep.toml, corner tt, netlist model, calibration demodulated in the CSV).",
            "",
            demodulated(rows),
            "",
            worst_demodulated(rows) or "No demodulated read came back.",
            "",
            against_output(rows) or "No demodulated read shares a frequency with the output's sweep.",
            "",
            "## The model's output",
            "",
            "The same model read on its differential output by AC runs (bench sweep, corner tt, netlist model).",
            "",
            results(rows),
            "",
            "## The model's output against the transistors",
            "",
            "The same AC points run on the whole circuit at tt with cfia_input, cfia_output and cfia_cmfb extracted and the "
            "other blocks as schematics (bench sweep, corner tt, netlist extracted). The whole macro's netlist has no "
            "demodulator yet, so this comparison stops at the output.",
            "",
            comparison(rows),
            "",
            "The whole table is build/sweep/sweep.csv.",
            "",
        ]
    document.write_text("\n".join(text))
    return not problems


def main():
    build, document = Path(sys.argv[1]), Path(sys.argv[2])
    if not report(build, document):
        print(f"the sweep failed; {document} records it", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
