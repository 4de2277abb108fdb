#!/usr/bin/env python3
"""Spectroscopy sweep: the fitted model on the Cole tissues, and the transistors at three points."""
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure.waves import MeasureError
from model import bench, tissue

FREQUENCIES = np.logspace(3, 7, 41)
TRANSISTOR_FREQUENCIES = (10e3, 100e3, 1e6)
COLUMNS = ["tissue", "frequency_hz", "netlist", "true_ohm", "true_deg", "measured_ohm", "measured_deg", "error_pct",
           "error_deg", "calibration"]
NUMBERS = COLUMNS[1:2] + COLUMNS[3:9]
POINT = re.compile(r"(?m)^point (\S+) (\S+) (\S+) (\S+)\s*$")


def loads(frequency):
    """Each load of one frequency as (name, impedance): the tissues and the calibration resistor."""
    found = [(cole.name, cole.impedance(frequency)) for cole in tissue.TISSUES]
    return found + [("calibration", complex(tissue.CALIBRATION_OHM, 0))]


def point_lines(frequencies):
    """Control lines of one-point AC runs, each printing 'point LOAD F RE IM'."""
    lines = []
    for frequency in frequencies:
        for name, impedance in loads(frequency):
            if name == "calibration":
                # a capacitor large enough to be a short at the lowest frequency
                resistance, capacitance = impedance.real, 1.0
            else:
                resistance, capacitance = tissue.series_equivalent(impedance, frequency)
            for element in ("near", "gap", "far"):
                lines.append(f"alter r{element} = {resistance:.10g}")
                lines.append(f"alter c{element} = {capacitance:.10g}")
            lines += [f"ac lin 1 {frequency:.10g} {frequency:.10g}",
                      "let out_re = real(v(outp) - v(outn))",
                      "let out_im = imag(v(outp) - v(outn))",
                      f'echo "point {name} {frequency:.10g} $&out_re $&out_im"',
                      "destroy all"]
    return "\n".join(lines)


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
            true = cole.impedance(frequency)
            output = found[(cole.name, key)]
            for calibration, measured in (("nominal", tissue.reconstruct(output)),
                                          ("calibrated", tissue.calibrated(output, reference))):
                error_pct, error_deg = tissue.errors(measured, true)
                table.append({"tissue": cole.name, "frequency_hz": f"{frequency:.6g}", "netlist": netlist,
                              "calibration": calibration, "true_ohm": f"{abs(true):.6g}",
                              "true_deg": f"{math.degrees(np.angle(true)):.4f}", "measured_ohm": f"{abs(measured):.6g}",
                              "measured_deg": f"{math.degrees(np.angle(measured)):.4f}",
                              "error_pct": f"{error_pct:.4f}", "error_deg": f"{error_deg:.4f}"})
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

    deck = bench.write_deck(folder, "sweep_model.spice", "sweep_model.sp", HEADER=env["SIGNOFF_HEADER"], OSDI=bench.OSDI,
                            PARAMETERS=bench.model_line(parameters), EXCITATION=excitation, POINTS=point_lines(FREQUENCIES))
    model_rows = rows(outputs(bench.simulate(folder, deck), FREQUENCIES), FREQUENCIES, "model")

    deck = bench.write_deck(folder, "sweep_transistors.spice", "sweep_transistors.sp", HEADER=env["SIGNOFF_HEADER"],
                            NODESET="nodeset_rig.spice", EXCITATION=excitation, POINTS=point_lines(TRANSISTOR_FREQUENCIES),
                            STATE=(bench.DECKS / "state.spice").read_text())
    text = bench.simulate(folder, deck)
    bench.check_powered(text)
    transistor_rows = rows(outputs(text, TRANSISTOR_FREQUENCIES), TRANSISTOR_FREQUENCIES, "extracted")

    table = model_rows + transistor_rows
    write_csv(folder / "sweep.csv", table)
    print(f"{len(table)} rows written to {folder / 'sweep.csv'}")

    def worst(netlist, calibration, column, below=None):
        values = [abs(float(row[column])) for row in table if row["netlist"] == netlist and row["calibration"] == calibration
                  and (below is None or float(row["frequency_hz"]) <= below)]
        return max(values)

    bench.waves.report(model_calibrated_error_pct=worst("model", "calibrated", "error_pct", 1e6),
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
