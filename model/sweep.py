#!/usr/bin/env python3
"""Spectroscopy sweep: the fitted model on the Cole tissues, read through its demodulator and on its output."""
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError
from model import bench, tissue

FREQUENCIES = np.logspace(3, 7, 41)
DEMOD_FREQUENCIES = np.logspace(3, 6, 13)
TRANSISTOR_FREQUENCIES = (10e3, 100e3, 1e6)
COLUMNS = ["tissue", "frequency_hz", "netlist", "true_ohm", "true_deg", "measured_ohm", "measured_deg", "error_pct",
           "error_deg", "calibration"]
NUMBERS = COLUMNS[1:2] + COLUMNS[3:9]
CALIBRATIONS = ("demodulated", "nominal", "calibrated")
POINT = re.compile(r"(?m)^point (\S+) (\S+) (\S+) (\S+)\s*$")
READ = re.compile(r"(?m)^read (\S+) (\S+) (\S+) (\S+)\s*$")

# A read waits eight filter time constants after the excitation's first half
# period, then averages whole periods over at least 2 us.
SETTLE_CONSTANTS = 8
LEAST_WINDOW_S = 2e-6
STEPS_PER_PERIOD = 5000


def loads(frequency):
    """Each load of one frequency as (name, impedance): the tissues and the calibration resistor."""
    found = [(cole.name, cole.impedance(frequency)) for cole in tissue.TISSUES]
    return found + [("calibration", complex(tissue.CALIBRATION_OHM, 0))]


def point_lines(frequencies):
    """Control lines of one-point AC runs, each printing 'point LOAD F RE IM'."""
    lines = []
    for frequency in frequencies:
        for name, impedance in loads(frequency):
            resistance, capacitance = series_values(name, impedance, frequency)
            for element in ("near", "gap", "far"):
                lines.append(f"alter r{element} = {resistance:.10g}")
                lines.append(f"alter c{element} = {capacitance:.10g}")
            lines += [f"ac lin 1 {frequency:.10g} {frequency:.10g}",
                      "let out_re = real(v(outp) - v(outn))",
                      "let out_im = imag(v(outp) - v(outn))",
                      f'echo "point {name} {frequency:.10g} $&out_re $&out_im"',
                      "destroy all"]
    return "\n".join(lines)


def read_timing(frequency, corner):
    """Start and end (s) of one point's read, and its largest time step."""
    if not frequency > 0 or not corner > 0:
        raise MeasureError(f"a read at {frequency:g} Hz with a filter corner of {corner:g} Hz")
    period = 1 / frequency
    start = period / 2 + SETTLE_CONSTANTS / (2 * math.pi * corner)
    periods = max(1, math.ceil(LEAST_WINDOW_S * frequency - 1e-9))
    return start, start + periods * period, period / STEPS_PER_PERIOD


def series_values(name, impedance, frequency):
    """Series R and C of one load, with the calibration resistor behind a capacitor that is a short."""
    if name == "calibration":
        return impedance.real, 1.0
    return tissue.series_equivalent(impedance, frequency)


def transient_values(name, impedance, frequency):
    """Series R, C and the capacitor's bypass of one load for a transient read."""
    if name == "calibration":
        return impedance.real, 1e-9, 1e-6
    return (*tissue.series_equivalent(impedance, frequency), 1e12)


def read_lines(frequencies, corner):
    """Control lines of a transient read of every load and frequency, each printing 'read LOAD F I Q'."""
    lines = []
    for frequency in frequencies:
        for name, impedance in loads(frequency):
            resistance, capacitance, bypass = transient_values(name, impedance, frequency)
            start, stop, step = read_timing(frequency, corner)
            lines += [f"alterparam f = {frequency:.10g}",
                      f"alterparam r_load = {resistance:.10g}",
                      f"alterparam c_load = {capacitance:.10g}",
                      f"alterparam r_bypass = {bypass:.10g}",
                      "reset",
                      "save ioutp ioutn qoutp qoutn",
                      f"tran {step:.6g} {stop:.10g} 0 {step:.6g}",
                      "let i_out = v(ioutp) - v(ioutn)",
                      "let q_out = v(qoutp) - v(qoutn)",
                      f"meas tran i_read avg i_out from={start:.10g} to={stop:.10g}",
                      f"meas tran q_read avg q_out from={start:.10g} to={stop:.10g}",
                      f'echo "read {name} {frequency:.10g} $&i_read $&q_read"',
                      "destroy all"]
    return "\n".join(lines)


def readings(text, frequencies):
    """(I, Q) of every load and frequency from the log, by (load, frequency)."""
    found = {}
    for name, frequency, in_phase, quadrature in READ.findall(text):
        try:
            values = (float(in_phase), float(quadrature))
        except ValueError:
            raise MeasureError(f"an unreadable read: {name} {frequency} {in_phase} {quadrature}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"a read that is not finite: {name} {frequency} {in_phase} {quadrature}")
        found[(name, float(frequency))] = values
    wanted = [(name, float(f"{frequency:.10g}")) for frequency in frequencies for name, _ in loads(frequency)]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(wanted)} reads are missing, the first {missing[0]}")
    return found


def demod_rows(found, frequencies):
    """CSV rows of every tissue read through the demodulator against the calibration resistor."""
    table = []
    for frequency in frequencies:
        key = float(f"{frequency:.10g}")
        for cole in tissue.TISSUES:
            measured = tissue.demodulated(found[(cole.name, key)], found[("calibration", key)])
            table.append(row(cole, frequency, "model", "demodulated", measured))
    return table


def row(cole, frequency, netlist, calibration, measured):
    true = cole.impedance(frequency)
    error_pct, error_deg = tissue.errors(measured, true)
    return {"tissue": cole.name, "frequency_hz": f"{frequency:.6g}", "netlist": netlist, "calibration": calibration,
            "true_ohm": f"{abs(true):.6g}", "true_deg": f"{math.degrees(np.angle(true)):.4f}",
            "measured_ohm": f"{abs(measured):.6g}", "measured_deg": f"{math.degrees(np.angle(measured)):.4f}",
            "error_pct": f"{error_pct:.4f}", "error_deg": f"{error_deg:.4f}"}


def outputs(text, frequencies):
    """Differential output of every load and frequency from the log, by (load, frequency)."""
    found = {}
    for name, frequency, real, imaginary in POINT.findall(text):
        try:
            found[(name, float(frequency))] = complex(float(real), float(imaginary))
        except ValueError:
            raise MeasureError(f"an unreadable point: {name} {frequency} {real} {imaginary}") from None
    wanted = [(name, float(f"{frequency:.10g}")) for frequency in frequencies for name, _ in loads(frequency)]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise MeasureError(f"{len(missing)} of {len(wanted)} points are missing, the first {missing[0]}")
    return found


def rows(found, frequencies, netlist):
    """CSV rows of both reconstructions of every tissue at every frequency."""
    table = []
    for frequency in frequencies:
        key = float(f"{frequency:.10g}")
        reference = found[("calibration", key)]
        for cole in tissue.TISSUES:
            output = found[(cole.name, key)]
            table.append(row(cole, frequency, netlist, "nominal", tissue.reconstruct(output)))
            table.append(row(cole, frequency, netlist, "calibrated", tissue.calibrated(output, reference)))
    return table


def write_csv(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(table)


def sweep():
    env = bench.environment()
    folder = Path(env["SIGNOFF_DIR"])
    largest, label = tissue.worst_largest_input()
    peak = tissue.peak_input(FREQUENCIES)
    tissue.check_level(peak, largest, label)
    print(f"peak input {peak * 1e3:.2f} mV against the largest input for -40 dBc THD, {largest * 1e3:.2f} mV (ds thd, {label})")
    record = bench.characterise(env)
    parameters = record["parameters"]
    excitation = f"{tissue.EXCITATION_A:.6g}"

    deck = bench.write_deck(folder, "sweep_demod.spice", "sweep_demod.sp", HEADER=env["SIGNOFF_HEADER"], OSDI=bench.OSDI,
                            PARAMETERS=bench.model_line(parameters), EXCITATION=excitation,
                            POINTS=read_lines(DEMOD_FREQUENCIES, parameters["f_demod"]))
    demodulated_rows = demod_rows(readings(bench.simulate(folder, deck), DEMOD_FREQUENCIES), DEMOD_FREQUENCIES)

    deck = bench.write_deck(folder, "sweep_model.spice", "sweep_model.sp", HEADER=env["SIGNOFF_HEADER"], OSDI=bench.OSDI,
                            PARAMETERS=bench.model_line(parameters), EXCITATION=excitation, POINTS=point_lines(FREQUENCIES))
    model_rows = rows(outputs(bench.simulate(folder, deck), FREQUENCIES), FREQUENCIES, "model")

    deck = bench.write_deck(folder, "sweep_transistors.spice", "sweep_transistors.sp", HEADER=env["SIGNOFF_HEADER"],
                            NODESET="nodeset_rig.spice", EXCITATION=excitation, POINTS=point_lines(TRANSISTOR_FREQUENCIES),
                            STATE=(bench.DECKS / "state.spice").read_text())
    text = bench.simulate(folder, deck)
    bench.check_powered(text)
    transistor_rows = rows(outputs(text, TRANSISTOR_FREQUENCIES), TRANSISTOR_FREQUENCIES, "extracted")

    table = demodulated_rows + model_rows + transistor_rows
    write_csv(folder / "sweep.csv", table)
    print(f"{len(table)} rows written to {folder / 'sweep.csv'}")

    def worst(netlist, calibration, column, below=None):
        values = [abs(float(row[column])) for row in table if row["netlist"] == netlist and row["calibration"] == calibration
                  and (below is None or float(row["frequency_hz"]) <= below)]
        return max(values)

    bench.waves.report(model_demodulated_error_pct=worst("model", "demodulated", "error_pct"),
                       model_demodulated_error_deg=worst("model", "demodulated", "error_deg"),
                       model_calibrated_error_pct=worst("model", "calibrated", "error_pct", 1e6),
                       model_calibrated_error_deg=worst("model", "calibrated", "error_deg", 1e6),
                       model_nominal_error_pct=worst("model", "nominal", "error_pct", 1e6),
                       extracted_calibrated_error_pct=worst("extracted", "calibrated", "error_pct"),
                       extracted_nominal_error_pct=worst("extracted", "nominal", "error_pct"))


def main():
    try:
        sweep()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
