"""Fit of the Coquia model's parameters to block runs of the transistors."""
import cmath
import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.waves import MeasureError, at_frequency

GAIN_FREQUENCY = 10e3
CMRR_FREQUENCY = 1e6
PAD_FREQUENCY = 1e6
NOISE_BAND = (1e3, 1e6)

# The sections are fitted up to the top of the spectroscopy sweep, where two poles
# each still follow the transistors.
FIT_TOP = 10e6
COMPARE_FREQUENCIES = (1e6, 10e6)


def second_order(frequency, gain, f_natural, q_factor):
    s = 1j * np.asarray(frequency, dtype=float) / f_natural
    return gain / (1 + s / q_factor + s * s)


def _checked(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.shape != response.shape or len(frequency) < 8:
        raise MeasureError("the response has too few points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequencies do not rise from above zero")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise MeasureError("the response has a value of zero or one that is not finite")
    return frequency, response


def gain_at(frequency, response, wanted=GAIN_FREQUENCY):
    return abs(at_frequency(frequency, response, wanted))


def phase_at(frequency, response, wanted):
    """Phase (deg) at one frequency, unwrapped from the start of the sweep."""
    frequency, response = _checked(frequency, response)
    phase = np.degrees(np.unwrap(np.angle(response)))
    if not frequency[0] <= wanted <= frequency[-1]:
        raise MeasureError(f"{wanted:g} Hz lies outside the sweep")
    return float(np.interp(math.log(wanted), np.log(frequency), phase))


def bandwidth(frequency, response):
    """First frequency where the gain falls below that at 10 kHz over sqrt 2 (log scales)."""
    frequency, response = _checked(frequency, response)
    magnitude = np.abs(response)
    level = gain_at(frequency, response) / math.sqrt(2)
    above = frequency > GAIN_FREQUENCY
    below = np.nonzero(above & (magnitude < level))[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB within the sweep")
    k = below[0]
    if frequency[k - 1] < GAIN_FREQUENCY:
        raise MeasureError("the gain is already 3 dB down at 10 kHz")
    share = (math.log(magnitude[k - 1]) - math.log(level)) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    return math.exp(math.log(frequency[k - 1]) + share * (math.log(frequency[k]) - math.log(frequency[k - 1])))


def fit_section(frequency, response, top=FIT_TOP):
    """Signed low-frequency value, natural frequency (Hz) and Q of one stage's response.

    Magnitude and phase are fitted alike from 10 kHz to top, evenly in log f, and
    nothing is pinned to the -3 dB point.
    """
    frequency, response = _checked(frequency, response)
    low = at_frequency(frequency, response, GAIN_FREQUENCY)
    angle = math.degrees(np.angle(low))
    if abs(angle) <= 30:
        sign = 1.0
    elif abs(angle) >= 150:
        sign = -1.0
    else:
        raise MeasureError(f"the response has {angle:.0f} deg at 10 kHz, neither in phase nor inverted")
    used = (frequency >= GAIN_FREQUENCY) & (frequency <= top * (1 + 1e-9))
    if np.count_nonzero(used) < 8 or frequency[-1] < top * 0.999:
        raise MeasureError(f"the response does not cover 10 kHz to {top:g} Hz")
    f, h = frequency[used], sign * response[used]
    phase = np.unwrap(np.angle(h))

    def residual(x):
        model = second_order(f, math.exp(x[0]), math.exp(x[1]), math.exp(x[2]))
        return np.concatenate([np.log(np.abs(model) / np.abs(h)), np.unwrap(np.angle(model)) - phase])

    start = [math.log(abs(low)), math.log(top), math.log(0.5)]
    bounds = ([math.log(abs(low) / 2), math.log(GAIN_FREQUENCY), math.log(0.05)],
              [math.log(abs(low) * 2), math.log(1e3 * top), math.log(5.0)])
    result = least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise MeasureError(f"the pole fit did not converge ({result.message})")
    return sign * math.exp(result.x[0]), math.exp(result.x[1]), math.exp(result.x[2])


def compare(frequency, model, transistors):
    """Bandwidth ratio, and the gain and phase of both and the model's error at 1 MHz and 10 MHz."""
    found = {"bw_ratio": bandwidth(frequency, model) / bandwidth(frequency, transistors),
             "model_bw_mhz": bandwidth(frequency, model) / 1e6, "bw_mhz": bandwidth(frequency, transistors) / 1e6}
    for wanted in COMPARE_FREQUENCIES:
        name = f"{wanted / 1e6:g}m"
        found[f"model_gain_{name}"] = gain_at(frequency, model, wanted)
        found[f"gain_{name}"] = gain_at(frequency, transistors, wanted)
        found[f"model_phase_{name}_deg"] = phase_at(frequency, model, wanted)
        found[f"phase_{name}_deg"] = phase_at(frequency, transistors, wanted)
        found[f"gain_error_{name}_pct"] = 100 * (found[f"model_gain_{name}"] / found[f"gain_{name}"] - 1)
        found[f"phase_error_{name}_deg"] = found[f"model_phase_{name}_deg"] - found[f"phase_{name}_deg"]
    return found


def noise_density(frequency, white, corner):
    return white * np.sqrt(1 + corner / np.asarray(frequency, dtype=float))


def fit_noise(frequency, density, band=NOISE_BAND):
    """White density (V/rtHz) and flicker corner (Hz) of an input-referred spectrum."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the noise spectrum is empty, not finite or not positive")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise frequencies do not rise")
    used = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(used) < 4 or frequency[used][0] > band[0] * 1.01 or frequency[used][-1] < band[1] * 0.99:
        raise MeasureError(f"the noise spectrum does not cover {band[0]:g} to {band[1]:g} Hz")
    f, d = frequency[used], density[used]

    def residual(x):
        return np.log(noise_density(f, math.exp(x[0]), math.exp(x[1]))) - np.log(d)

    result = least_squares(residual, [math.log(d[-1]), math.log(f[len(f) // 2])])
    if not result.success:
        raise MeasureError(f"the noise fit did not converge ({result.message})")
    return math.exp(result.x[0]), math.exp(result.x[1])


def pad_capacitances(frequency, dm_p, dm_n, cm_p, cm_n, wanted=PAD_FREQUENCY):
    """Differential and common-mode capacitance (F) of each pad from its AC current.

    The pads are driven at +1/2 and -1/2 V for the differential currents (dm) and at
    1 V together for the common-mode ones (cm). Each differential figure is the pad's
    capacitance per volt of its own swing.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency

    def per_volt(current, swing):
        return at_frequency(frequency, np.asarray(current).imag / omega / swing, wanted).real

    values = {"cin_dm_p": per_volt(dm_p, 0.5), "cin_dm_n": per_volt(dm_n, -0.5),
              "cin_cm_p": per_volt(cm_p, 1.0), "cin_cm_n": per_volt(cm_n, 1.0)}
    for name, value in values.items():
        if not math.isfinite(value) or not 0 < value < 100e-12:
            raise MeasureError(f"{name} is {value:.3g} F, so the pad current is missing or of the wrong sign")
    return values


def cmrr_db(frequency, differential, common, wanted=CMRR_FREQUENCY):
    """Differential over common-mode gain (dB) at one frequency."""
    dm = abs(at_frequency(frequency, np.asarray(differential), wanted))
    cm = abs(at_frequency(frequency, np.asarray(common), wanted))
    if not (math.isfinite(dm) and math.isfinite(cm)) or dm <= 0 or cm <= 0:
        raise MeasureError("a gain of zero in the CMRR")
    return 20 * math.log10(dm / cm)


# Demodulator: readings of I and Q at two tone phases 90 deg apart, each the half
# difference of a POL-low and a POL-high read, as the system takes them
DEMOD_READ = re.compile(r"(?m)^demod_read((?:\s+\S+){8})\s*$")
DEMOD_PHASE_LIMIT_DEG = 30.0
DEMOD_CONVERSION_RANGE = (0.5, 2.0)

# The channel's corner is fitted up to five times itself, below the op-amp's own poles
DEMOD_CORNER_TOP = 1e6


@dataclass(frozen=True)
class DemodReading:
    i_0: float   # V, tone phase 0
    q_0: float
    i_90: float  # V, tone phase 90 deg
    q_90: float


def demod_reading(text):
    """The POL-differenced reading of a run log's demod_read line."""
    found = DEMOD_READ.findall(text)
    if len(found) != 1:
        raise MeasureError(f"the run log has {len(found)} demod_read lines, not 1")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise MeasureError(f"an unreadable demod_read line: {found[0].strip()}") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"a demod_read value is not finite: {found[0].strip()}")
    i_a0, q_a0, i_a1, q_a1, i_b0, q_b0, i_b1, q_b1 = values
    return DemodReading((i_a0 - i_a1) / 2, (q_a0 - q_a1) / 2, (i_b0 - i_b1) / 2, (q_b0 - q_b1) / 2)


def demod_channels(reading, amplitude):
    """Conversion and phase error (deg) of each channel from a reading.

    A channel of conversion g and phase error theta reads I = g F cos(phi + theta)
    and Q = -g F sin(phi + theta) for a tone of phase phi, with F = (2/pi) amplitude.
    """
    if not amplitude > 0:
        raise MeasureError(f"a tone amplitude of {amplitude:g} V")
    full = 2 / math.pi * amplitude
    found = {
        "conversion_i": math.hypot(reading.i_0, reading.i_90) / full,
        "phase_i_deg": math.degrees(math.atan2(-reading.i_90, reading.i_0)),
        "conversion_q": math.hypot(reading.q_0, reading.q_90) / full,
        "phase_q_deg": math.degrees(math.atan2(-reading.q_0, -reading.q_90)),
    }
    for channel in ("i", "q"):
        conversion, phase = found[f"conversion_{channel}"], found[f"phase_{channel}_deg"]
        if not DEMOD_CONVERSION_RANGE[0] < conversion < DEMOD_CONVERSION_RANGE[1]:
            raise MeasureError(f"the {channel.upper()} channel converts {conversion:.4g} of the tone")
        if not abs(phase) < DEMOD_PHASE_LIMIT_DEG:
            raise MeasureError(f"the {channel.upper()} channel reads {phase:.1f} deg off the tone, "
                               "so I and Q are swapped, a sign is wrong or the LO is misplaced")
    return found


def demod_figures(reading, amplitude):
    """The demod rows' figures of a reading: conversion at phase 0, larger phase error, I/Q mismatch."""
    channels = demod_channels(reading, amplitude)
    full = 2 / math.pi * amplitude
    z_0 = complex(reading.i_0, -reading.q_0)
    z_90 = complex(reading.i_90, -reading.q_90) * -1j
    phases = [math.degrees(cmath.phase(z_0)), math.degrees(cmath.phase(z_90))]
    return {"conversion": abs(z_0) / full, "phase_error_deg": max(phases, key=abs),
            "iq_mismatch_pct": 100 * (channels["conversion_i"] / channels["conversion_q"] - 1)}


def demod_parameters(channels, frequency, corner):
    """Model parameters of the demodulator: a channel's phase error becomes a delay."""
    if not frequency > 0 or not corner > 0:
        raise MeasureError(f"a tone of {frequency:g} Hz or a filter corner of {corner:g} Hz")
    omega = 2 * math.pi * frequency
    return {"conversion_i": channels["conversion_i"], "conversion_q": channels["conversion_q"],
            "delay_i": -math.radians(channels["phase_i_deg"]) / omega,
            "delay_q": -math.radians(channels["phase_q_deg"]) / omega, "f_demod": corner}


def demod_corner(frequency, response, top=DEMOD_CORNER_TOP):
    """Corner (Hz) of a one-pole fit to one channel's response with its LO held, 10 kHz to top."""
    frequency, response = _checked(frequency, response)
    low = at_frequency(frequency, response, GAIN_FREQUENCY)
    if abs(math.degrees(np.angle(low))) > 30:
        raise MeasureError(f"the channel has {math.degrees(np.angle(low)):.0f} deg at 10 kHz with its LO held high")
    used = (frequency >= GAIN_FREQUENCY * (1 - 1e-9)) & (frequency <= top * (1 + 1e-9))
    if np.count_nonzero(used) < 8 or frequency[-1] < top * 0.999:
        raise MeasureError(f"the channel's response does not cover 10 kHz to {top:g} Hz")
    f, magnitude = frequency[used], np.abs(response[used])

    def residual(x):
        return np.log(math.exp(x[0]) / np.sqrt(1 + (f / math.exp(x[1])) ** 2)) - np.log(magnitude)

    result = least_squares(residual, [math.log(abs(low)), math.log(bandwidth(frequency, response))])
    if not result.success:
        raise MeasureError(f"the corner fit did not converge ({result.message})")
    return math.exp(result.x[1])
