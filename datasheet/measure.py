#!/usr/bin/env python3
"""Figures of the datasheet benches, printed after each run."""
import math
import re
import sys

import numpy as np

from measure import noise as noise_bench
from measure import operating, waves

GAIN_LIMITS = (46.0, 54.0)
NOMINAL_VCM = 0.4
NOISE_SPOTS = {"100": 100.0, "1k": 1e3, "10k": 10e3, "100k": 100e3, "1m": 1e6}
NOISE_BANDS = {"vn_int_uv": (1e3, 1.2e6), "vn_int_wide_uv": (100.0, 1.2e6)}
FREQUENCIES = {"100k": 100e3, "1m": 1e6}
PSRR_FREQUENCIES = {"1k": 1e3, "100k": 100e3, "1m": 1e6, "10m": 10e6}
IMBALANCE_REPORTED = (0.0, 0.01, -0.01, 0.1, -0.1)

THD_FREQUENCY = 100e3
THD_START, THD_PERIODS = 10e-6, 2

# windows of the states deck (s), each well after the edge that starts it
STATES = {"normal": (1e-6, 3.5e-6), "tone": (8.5e-6, 11.5e-6), "gap": (13.5e-6, 16.5e-6), "short": (18.5e-6, 21.5e-6)}
GATES = {"pad": ("v(xrig.xdut.xcore.xtest.pad_gate_p)", "v(xrig.xdut.xcore.xtest.pad_gate_n)"),
         "tone": ("v(xrig.xdut.xcore.xtest.tone_gate)",), "short": ("v(xrig.xdut.xcore.xtest.short_gate)",)}
CLOSED = {"normal": "pad", "tone": "tone", "gap": None, "short": "short"}


def numbers(line, count, what):
    words = line.split()[1:]
    if len(words) != count:
        raise waves.MeasureError(f"a {what} line has {len(words)} values, not {count}: {line!r}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise waves.MeasureError(f"an unreadable {what} line: {line!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise waves.MeasureError(f"a {what} line holds a value that is not finite: {line!r}")
    return values


def head(text, marker):
    """The log up to the first marker line, which holds the main operating point."""
    found = re.search(rf"(?m)^{re.escape(marker)}\b", text)
    return text[:found.start()] if found else text


def at_log_frequency(frequency, values, wanted):
    if not frequency[0] <= wanted <= frequency[-1]:
        raise waves.MeasureError(f"{wanted:g} Hz lies outside the sweep")
    return float(np.interp(math.log(wanted), np.log(frequency), values))


# response deck

def vcm_points(text):
    """(vcm, gain, powered) for every point of the VCM sweep, in sweep order."""
    segments = re.split(r"(?m)^vcm_point\s+", text)[1:]
    if not segments:
        raise waves.MeasureError("the run log has no VCM sweep")
    points = []
    for segment in segments:
        state = re.findall(r"(?m)^vcm_state .*$", segment)
        gain = re.findall(r"(?m)^vcm_gain .*$", segment)
        if len(state) != 1 or len(gain) != 1:
            raise waves.MeasureError(f"the VCM point {segment[:12]!r} lacks its state or gain line")
        vcm, replica_n, replica_p, out_error, in_error = numbers(state[0], 5, "vcm_state")
        gain_vcm, gain_value = numbers(gain[0], 2, "vcm_gain")
        if gain_vcm != vcm:
            raise waves.MeasureError(f"the gain line of VCM {vcm} names {gain_vcm}")
        fell_back = any(message.lower() in segment.lower() for message in operating.FALLBACK)
        replicas = all(operating.REPLICA_VSG_MV[0] <= value <= operating.REPLICA_VSG_MV[1] for value in (replica_n, replica_p))
        powered = (not fell_back and replicas and abs(out_error) <= operating.OUT_CM_ERROR_MV
                   and abs(in_error) <= operating.IN_CM_ERROR_MV)
        points.append((vcm, gain_value, powered))
    return points


def vcm_range(points, limits=GAIN_LIMITS, centre=NOMINAL_VCM):
    """Lowest and highest swept VCM of the unbroken run of good points around centre.

    A point is good when its operating point is the powered-up one and its gain lies
    within the limits. Also says whether the run reaches either end of the sweep,
    beyond which the true range may go on.
    """
    points = sorted(points)
    good = [powered and limits[0] <= gain <= limits[1] for _, gain, powered in points]
    start = min(range(len(points)), key=lambda k: abs(points[k][0] - centre))
    if abs(points[start][0] - centre) > 1e-6 or not good[start]:
        raise waves.MeasureError(f"the gain does not hold at VCM {centre} V")
    low = high = start
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(points) - 1 and good[high + 1]:
        high += 1
    return points[low][0], points[high][0], low == 0, high == len(points) - 1


def admittance(frequency, values, wanted):
    """Conductance (S) and capacitance (F) of an admittance at one frequency."""
    value = waves.at_frequency(frequency, values, wanted)
    return value.real, value.imag / (2 * math.pi * wanted)


def bandwidth(frequency, gain):
    """-3 dB frequency against the 10 kHz gain, and the largest gain over it (dB)."""
    magnitude = np.abs(gain)
    reference = abs(waves.at_frequency(frequency, gain, 10e3))
    level = reference / math.sqrt(2)
    below = np.nonzero((frequency > 10e3) & (magnitude < level))[0]
    if len(below) == 0:
        raise waves.MeasureError("the gain never falls 3 dB below its 10 kHz value")
    k = below[0]
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    corner = math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))
    return corner, 20 * math.log10(magnitude.max() / reference)


def response(folder):
    text = operating.read_log(folder)
    operating.check_powered(head(text, "vcm_point"))
    table = waves.read_table(folder / "response.txt")
    frequency = waves.column(table, "frequency").real
    gain = waves.column(table, "gain")
    corner, peaking = bandwidth(frequency, gain)
    found = {"gain_10k": abs(waves.at_frequency(frequency, gain, 10e3)), "gain_1k": abs(waves.at_frequency(frequency, gain, 1e3)),
             "bw_mhz": corner / 1e6, "peaking_db": peaking,
             "phase_1m_deg": math.degrees(np.angle(waves.at_frequency(frequency, gain, 1e6)))}
    for pad in ("p", "n"):
        values = waves.column(table, f"pad_{pad}")
        for label, wanted in FREQUENCIES.items():
            conductance, capacitance = admittance(frequency, values, wanted)
            found[f"pad_{pad}_g_{label}_us"] = conductance * 1e6
            found[f"pad_{pad}_c_{label}_pf"] = capacitance * 1e12
    low, high, at_low_end, at_high_end = vcm_range(vcm_points(text))
    found.update(vcm_min_v=low, vcm_max_v=high, vcm_min_at_sweep_end=float(at_low_end), vcm_max_at_sweep_end=float(at_high_end))
    waves.report(**found)


# cmrr deck

def cmrr_curve(differential_table, common_table):
    """Frequency, differential gain and CMRR (dB) of one sample."""
    frequency = waves.column(differential_table, "frequency").real
    if len(frequency) != len(waves.column(common_table, "frequency")) or not np.allclose(frequency, waves.column(common_table, "frequency").real):
        raise waves.MeasureError("the two AC sweeps have different frequencies")
    gain = np.abs(waves.column(differential_table, "differential"))
    leak = np.abs(waves.column(common_table, "common"))
    if min(gain.min(), leak.min()) <= 0:
        raise waves.MeasureError("a gain of zero")
    return frequency, gain, 20 * np.log10(gain / leak)


def cmrr(folder):
    text = operating.read_log(folder)
    operating.check_powered(text)
    frequency, gain, rejection = cmrr_curve(waves.read_table(folder / "cmrr_dm.txt"), waves.read_table(folder / "cmrr_cm.txt"))
    low = at_log_frequency(frequency, gain, 10e3)
    found = {"gain_10k": low}
    for label, wanted in FREQUENCIES.items():
        found[f"cmrr_{label}_db"] = at_log_frequency(frequency, rejection, wanted)
    found["input_offset_uv"] = operating.logged(text, "out_offset_mv") * 1e3 / low
    waves.report(**found)


# imbalance deck

def imbalance_points(text):
    """(share, dm 100k, dm 1M, cm 100k, cm 1M) for each imbalance, in sweep order."""
    points = [numbers(line, 5, "imbalance_point") for line in re.findall(r"(?m)^imbalance_point .*$", text)]
    if not points:
        raise waves.MeasureError("the run log has no imbalance points")
    if min(min(point[1:]) for point in points) <= 0:
        raise waves.MeasureError("an imbalance point has a gain of zero")
    return points


def imbalance_label(share):
    if share == 0:
        return "0"
    return f"{'p' if share > 0 else 'm'}{abs(share) * 100:g}pct"


def imbalance(folder):
    text = operating.read_log(folder)
    operating.check_powered(head(text, "imbalance_point"))
    points = imbalance_points(text)
    found = {}
    for share, dm_100k, dm_1m, cm_100k, cm_1m in points:
        if share in IMBALANCE_REPORTED:
            found[f"cmrr_{imbalance_label(share)}_100k_db"] = 20 * math.log10(dm_100k / cm_100k)
            found[f"cmrr_{imbalance_label(share)}_1m_db"] = 20 * math.log10(dm_1m / cm_1m)
    missing = [share for share in IMBALANCE_REPORTED if f"cmrr_{imbalance_label(share)}_1m_db" not in found]
    if missing:
        raise waves.MeasureError(f"the sweep lacks the imbalances {missing}")
    waves.report(**found)


# noise deck

def noise_figures(table):
    frequency = waves.column(table, "frequency").real
    spectrum = waves.column(table, "inoise_spectrum").real
    if np.any(np.diff(frequency) <= 0) or np.any(spectrum <= 0):
        raise waves.MeasureError("the noise sweep is not rising or has a density of zero")
    found = {f"vn_{label}": noise_bench.density(frequency, spectrum, wanted) * 1e9 for label, wanted in NOISE_SPOTS.items()}
    for name, band in NOISE_BANDS.items():
        found[name] = noise_bench.integrated(frequency, spectrum, *band) * 1e6
    return found


def noise(folder):
    operating.check_powered(operating.read_log(folder))
    waves.report(**noise_figures(waves.read_table(folder / "noise.txt")))


# psrr deck

def psrr_curves(gain_table, supply_table):
    """Frequency, differential PSRR (input-referred) and the supply's attenuation to the output common mode, in dB."""
    frequency = waves.column(gain_table, "frequency").real
    if len(frequency) != len(waves.column(supply_table, "frequency")) or not np.allclose(frequency, waves.column(supply_table, "frequency").real):
        raise waves.MeasureError("the two AC sweeps have different frequencies")
    gain = np.abs(waves.column(gain_table, "differential"))
    differential = np.abs(waves.column(supply_table, "differential"))
    common = np.abs(waves.column(supply_table, "common"))
    if min(gain.min(), differential.min(), common.min()) <= 0:
        raise waves.MeasureError("a gain of zero")
    return frequency, 20 * np.log10(gain / differential), -20 * np.log10(common)


def psrr(folder):
    operating.check_powered(operating.read_log(folder))
    frequency, differential, common = psrr_curves(waves.read_table(folder / "psrr_gain.txt"), waves.read_table(folder / "psrr_supply.txt"))
    found = {}
    for label, wanted in PSRR_FREQUENCIES.items():
        found[f"psrr_dm_{label}_db"] = at_log_frequency(frequency, differential, wanted)
        found[f"psrr_cm_{label}_db"] = at_log_frequency(frequency, common, wanted)
    waves.report(**found)


# thd deck

def distortion(table):
    """THD (dBc), output peak (V) and input peak (V) of one run of the datasheet thd deck."""
    time = waves.column(table, "time")
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    signal = waves.column(table, "v(tissue_p)") - waves.column(table, "v(tissue_n)")
    stop = THD_START + THD_PERIODS / THD_FREQUENCY
    out_peak, _, _ = waves.sine_fit(time, output, THD_FREQUENCY, THD_START, stop)
    in_peak, _, _ = waves.sine_fit(time, signal, THD_FREQUENCY, THD_START, stop)
    return waves.thd_dbc(time, output, THD_FREQUENCY, THD_START, THD_PERIODS), out_peak, in_peak


def thd(folder):
    operating.check_powered(operating.read_log(folder))
    plain, out_peak, in_peak = distortion(waves.read_table(folder / "thd.txt"))
    with_tone, tone_out_peak, _ = distortion(waves.read_table(folder / "thd_cm.txt"))
    waves.report(thd_in_peak_mv=in_peak * 1e3, thd_dbc=plain, thd_out_peak_mv=out_peak * 1e3,
                 thd_cm_dbc=with_tone, thd_cm_out_peak_mv=tone_out_peak * 1e3)


# states deck

def state_powers(table, windows=STATES):
    """Mean supply power (W) in each state's window, refused where the wrong gates conduct."""
    time = waves.column(table, "time")
    power = waves.column(table, "supply_power")
    supply = waves.column(table, "v(xrig.vdd)")
    gates = {group: np.max([waves.column(table, name) for name in names], axis=0) for group, names in GATES.items()}
    found = {}
    for state, window in windows.items():
        _, sampled = waves.window(time, power, *window)
        vdd = float(np.mean(waves.window(time, supply, *window)[1]))
        for group, values in gates.items():
            level = float(np.mean(waves.window(time, values, *window)[1]))
            closed = group == CLOSED[state]
            if (closed and level < 0.9 * vdd) or (not closed and level > 0.1 * vdd):
                raise waves.MeasureError(f"in {state.upper()} the {group} gates sit at {level:.3g} V")
        found[state] = float(np.mean(sampled))
    return found


def states(folder):
    operating.check_powered(operating.read_log(folder))
    powers = state_powers(waves.read_table(folder / "states.txt"))
    waves.report(**{f"power_{state}_mw": value * 1e3 for state, value in powers.items()})


BENCHES = {"response": response, "cmrr": cmrr, "imbalance": imbalance, "noise": noise, "psrr": psrr, "thd": thd, "states": states}


if __name__ == "__main__":
    if len(sys.argv) < 2 or sys.argv[1] not in BENCHES:
        print(f"usage: python3 -m datasheet.measure {'|'.join(BENCHES)} [RUN_FOLDER]", file=sys.stderr)
        sys.exit(2)
    waves.main(BENCHES[sys.argv.pop(1)])
