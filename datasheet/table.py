#!/usr/bin/env python3
"""Write the generated part of doc/datasheet.md from the runs under build/datasheet."""
import statistics
import sys
from pathlib import Path

from datasheet import results, vcm
from datasheet.plots import PSRR_SAMPLES, SAMPLES
from datasheet.results import CORNERS, ResultError

BEGIN = "<!-- begin generated part: make datasheet writes it from build/datasheet (datasheet/table.py), do not edit by hand -->"
END = "<!-- end generated part -->"
EXTRACTED = "E"

# step, bench and the run that the table names for it
RUNS = {
    ("rows", "ac"): "ac",
    ("rows", "noise"): "noise",
    ("rows", "testpath"): "testpath",
    ("rows", "system"): "system",
    ("rows", "stability"): "stability",
    ("rows", "startup"): "startup",
    ("response", "response"): "ds response",
    ("corners", "noise"): "ds noise",
    ("corners", "thd"): "ds thd",
    ("corners", "states"): "ds states",
}

# parameter, step, bench, figure, unit, digits
CORNER_ROWS = [
    ("Differential gain at 10 kHz", "rows", "ac", "gain_10k", "V/V", 2),
    ("−3 dB bandwidth", "rows", "ac", "bw_mhz", "MHz", 2),
    ("Gain peaking over the 10 kHz gain", "rows", "ac", "peaking_db", "dB", 4),
    ("Phase at 1 MHz", "response", "response", "phase_1m_deg", "°", 1),
    ("Output common mode (VCM at 0.4 V)", "rows", "ac", "out_cm", "V", 3),
    ("Input noise density at 1 kHz", "rows", "noise", "vn_1k", "nV/√Hz", 1),
    ("Input noise density at 100 kHz, pad switches included", "rows", "noise", "vn_100k", "nV/√Hz", 1),
    ("Input noise density at 1 MHz", "rows", "noise", "vn_1m", "nV/√Hz", 1),
    ("Integrated input noise, 1 kHz to 1.2 MHz", "rows", "noise", "vn_int_uv", "µV rms", 2),
    ("Integrated input noise, 100 Hz to 1.2 MHz", "corners", "noise", "vn_int_wide_uv", "µV rms", 2),
    ("THD, 6.36 mV peak at 100 kHz", "corners", "thd", "thd_dbc", "dBc", 1),
    ("THD, the same with a 50 mV common-mode tone at 100 kHz", "corners", "thd", "thd_cm_dbc", "dBc", 1),
    ("Test-path gain × 100 over direct-path gain", "rows", "testpath", "ratio", "", 4),
    ("Whole-circuit gain from power-up, sequencer acting", "rows", "system", "gain", "V/V", 2),
    ("TONE reading over probe gain", "rows", "system", "tone_ratio", "", 4),
    ("Smallest gap between a pad gate and a test gate", "rows", "system", "min_gate_gap_ns", "ns", 2),
    ("Recovery of the probe tone to within 5% after TEST falls at a zero crossing of the tone", "rows", "system", "recovery_us", "µs", 3),
    ("Settling after the supply ramp ends (1 µs and 1 ms ramps)", "rows", "startup", "settle_us", "µs", 2),
    ("Output common mode settled after a 1 µs ramp, from its start", "rows", "startup", "settle_out_cm_fast_from_ramp_start_us", "µs", 2),
    ("Phase margin, input loop", "rows", "stability", "pm_input_deg", "°", 1),
    ("Phase margin, output op-amp loop", "rows", "stability", "pm_output_deg", "°", 1),
    ("Phase margin, CMFB loop", "rows", "stability", "pm_cmfb_deg", "°", 1),
    ("Phase margin, cascode driver loop", "rows", "stability", "pm_cas_deg", "°", 1),
    ("Input loop gain T at 10 kHz", "rows", "stability", "t_input_10k", "", 1),
    ("Power, NORMAL", "corners", "states", "power_normal_mw", "mW", 3),
    ("Power, GAP held for 5 µs", "corners", "states", "power_gap_mw", "mW", 3),
    ("Power, TONE", "corners", "states", "power_tone_mw", "mW", 3),
    ("Power, SHORT", "corners", "states", "power_short_mw", "mW", 3),
    ("Lowest VCM with the gain within 46 to 54 V/V", "response", "response", "vcm_min_v", "V", 3),
    ("Highest VCM with the gain within 46 to 54 V/V", "response", "response", "vcm_max_v", "V", 3),
    ("INP_PAD conductance at 100 kHz", "response", "response", "pad_p_g_100k_us", "µS", 3),
    ("INP_PAD capacitance at 100 kHz", "response", "response", "pad_p_c_100k_pf", "pF", 3),
    ("INP_PAD conductance at 1 MHz", "response", "response", "pad_p_g_1m_us", "µS", 2),
    ("INP_PAD capacitance at 1 MHz", "response", "response", "pad_p_c_1m_pf", "pF", 3),
    ("INN_PAD conductance at 100 kHz", "response", "response", "pad_n_g_100k_us", "µS", 3),
    ("INN_PAD capacitance at 100 kHz", "response", "response", "pad_n_c_100k_pf", "pF", 3),
    ("INN_PAD conductance at 1 MHz", "response", "response", "pad_n_g_1m_us", "µS", 2),
    ("INN_PAD capacitance at 1 MHz", "response", "response", "pad_n_c_1m_pf", "pF", 3),
]

# notes under the corner table
CORNER_NOTES = [
    "The system bench lowers TEST at a zero crossing of the probe tone and from SHORT, where the output already sits near zero. "
    "At any other phase the output must first settle to the tone, which takes longer.",
    "In GAP every switch is open and INP and INN float, and leakage moves them away from VCM. "
    "A tester should neither wait nor measure supply current in GAP.",
]


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text.replace("-", "−") if value < 0 else text


def corner_values(out, step, bench, name):
    return {corner: results.figure(run, name) for corner, run in results.corner_runs(out / step, bench).items()}


def corner_table(out):
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | Run | Netlist |", "|---|---|---|---|---|---|---|"]
    for label, step, bench, name, unit, digits in CORNER_ROWS:
        values = corner_values(out, step, bench, name)
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        lines.append(f"| {label} | {number(values[low], digits)} ({low}) | {number(values['tt'], digits)} | "
                     f"{number(values[high], digits)} ({high}) | {unit} | {RUNS[step, bench]}, 5 corners | {EXTRACTED} |")
    return lines


def sample_values(out, step, bench, name, count):
    return {sample: results.figure(run, name) for sample, run in results.sample_runs(out / step, bench, "tt", count).items()}


def largest_inputs(out):
    """Largest input peak (mV) for −40 dBc THD, without and with the tone, by corner."""
    found = {}
    for corner, step in (("tt", "thd_tt"), ("ss_cold", "thd_ss_cold")):
        runs = list(results.runs(out / step, "thd").values()) + [results.corner_runs(out / "corners", "thd", (corner,))[corner]]
        plain = [(results.figure(run, "thd_in_peak_mv"), results.figure(run, "thd_dbc")) for run in runs]
        tone = [(results.figure(run, "thd_in_peak_mv"), results.figure(run, "thd_cm_dbc")) for run in runs]
        found[corner] = (results.largest_input(plain), results.largest_input(tone), len(runs))
    return found


def other_table(out):
    lines = ["| Parameter | Value | Unit | Run | Netlist |", "|---|---|---|---|---|"]
    for frequency, label in (("1m", "1 MHz"), ("100k", "100 kHz")):
        values = sample_values(out, "samples", "cmrr", f"cmrr_{frequency}_db", SAMPLES)
        worst = min(values, key=values.get)
        lines.append(f"| CMRR at {label} (AC), worst of {SAMPLES} mismatch samples | {number(values[worst], 1)} (sample {worst}); "
                     f"best {number(max(values.values()), 1)} | dB | ds cmrr, tt, samples 1 to {SAMPLES} | {EXTRACTED} |")
    offsets = sample_values(out, "samples", "cmrr", "input_offset_uv", SAMPLES)
    largest = max(offsets, key=lambda sample: abs(offsets[sample]))
    lines.append(f"| Untrimmed input offset, standard deviation of {SAMPLES} samples | {number(statistics.stdev(offsets.values()), 0)} | µV "
                 f"| ds cmrr, tt, samples 1 to {SAMPLES} | {EXTRACTED} |")
    lines.append(f"| Untrimmed input offset, largest | {number(offsets[largest], 0)} (sample {largest}) | µV "
                 f"| ds cmrr, tt, samples 1 to {SAMPLES} | {EXTRACTED} |")
    for kind, label in (("dm", "PSRR, differential output, input-referred"), ("cm", "Supply rejection to the output common mode")):
        for frequency, text in (("1k", "1 kHz"), ("100k", "100 kHz"), ("1m", "1 MHz"), ("10m", "10 MHz")):
            values = sample_values(out, "psrr", "psrr", f"psrr_{kind}_{frequency}_db", PSRR_SAMPLES)
            worst = min(values, key=values.get)
            lines.append(f"| {label}, {text}, worst of {PSRR_SAMPLES} samples | {number(values[worst], 1)} (sample {worst}) | dB "
                         f"| ds psrr, tt, samples 1 to {PSRR_SAMPLES} | {EXTRACTED} |")
    imbalance = results.corner_runs(out / "imbalance", "imbalance", ("tt",))["tt"]
    for share, text in (("p1pct", "+1%"), ("m1pct", "−1%"), ("p10pct", "+10%"), ("m10pct", "−10%")):
        for frequency, label in (("100k", "100 kHz"), ("1m", "1 MHz")):
            value = results.figure(imbalance, f"cmrr_{share}_{frequency}_db")
            lines.append(f"| CMRR at {label}, one electrode's impedance scaled by {text} | {number(value, 1)} | dB "
                         f"| ds imbalance, tt, nominal devices | {EXTRACTED} |")
    for corner, (plain, tone, count) in largest_inputs(out).items():
        lines.append(f"| Largest input peak at 100 kHz for −40 dBc THD, {corner} | {number(plain, 1)} | mV "
                     f"| ds thd, {corner}, {count} amplitudes | {EXTRACTED} |")
        lines.append(f"| The same with a 50 mV common-mode tone, {corner} | {number(tone, 1)} | mV "
                     f"| ds thd, {corner}, {count} amplitudes | {EXTRACTED} |")
    return lines


def vcm_table(out):
    """The VCM range of the gain, of saturation and of THD under the tone, with what bounds each end."""
    low = corner_values(out, "response", "response", "vcm_min_v")
    high = corner_values(out, "response", "response", "vcm_max_v")
    low_end = corner_values(out, "response", "response", "vcm_min_at_sweep_end")
    high_end = corner_values(out, "response", "response", "vcm_max_at_sweep_end")
    worst_low = max(low, key=low.get)
    worst_high = min(high, key=high.get)
    lines = ["| Condition at every corner | Lowest VCM (V) | Highest VCM (V) | Run | Netlist |", "|---|---|---|---|---|",
             f"| Gain at 10 kHz within 46 to 54 V/V | {low[worst_low]:.2f} ({worst_low}) | {high[worst_high]:.2f} ({worst_high}) "
             f"| ds response, step response, 5 corners, VCM 0.05 to 0.85 V in 50 mV steps | {EXTRACTED} |"]
    lines += vcm.rows(out)
    ends = [corner for corner in CORNERS if low_end[corner] or high_end[corner]]
    if ends:
        lines += ["", f"At {', '.join(ends)} the gain holds up to an end of the ds response sweep, so its own range may extend beyond it there."]
    return lines


def generated(out):
    lines = [BEGIN, "", "### Over the five corners", ""]
    lines += corner_table(out)
    for note in CORNER_NOTES:
        lines += ["", note]
    lines += ["", "### Mismatch, imbalance and amplitude", ""]
    lines += other_table(out)
    lines += ["", "### VCM range", ""]
    lines += vcm_table(out)
    lines += ["", END]
    return "\n".join(lines)


def write(out, document):
    text = document.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ResultError(f"{document}: the generated part's markers are missing or out of order")
    before, rest = text.split(BEGIN)
    _, after = rest.split(END)
    document.write_text(before + generated(out) + after)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m datasheet.table BUILD_DATASHEET DATASHEET_MD", file=sys.stderr)
        return 2
    try:
        write(Path(arguments[0]), Path(arguments[1]))
    except ResultError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote the generated part of {arguments[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
