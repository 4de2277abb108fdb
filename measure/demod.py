#!/usr/bin/env python3
"""Conversion, phase error and I/Q match of the synchronous demodulator."""
import math
from dataclasses import dataclass

import numpy as np

from measure import operating, waves

FILTER_HZ = 200e3
SETTLE = 8 / (2 * math.pi * FILTER_HZ)
DCLK_PER_LO = 8
REFERENCE_EDGE = 3

# read numbers are whole volts on the schedule record
READ_TOLERANCE = 0.25
STEADY_CLOCK = 0.01
SAME_FREQUENCY = 0.01

PAIR_HZ = 1e6
FLAT_HZ = 100e3
THIRD = 3
QUADRATURE = 0.9


@dataclass(frozen=True)
class Session:
    """One DEMOD-high stretch: its edges, reference DCLK edge and LO period."""
    rise: float
    fall: float
    reference: float
    period: float

    @property
    def frequency(self):
        return 1 / self.period


@dataclass(frozen=True)
class Half:
    """One POL half of a read, and the window that it averages."""
    read: int
    pol: bool
    start: float
    stop: float
    session: Session
    begin: float
    end: float
    level: float = math.nan


@dataclass(frozen=True)
class Read:
    read: int
    lo_hz: float
    tone_hz: float
    iq: complex
    output: complex
    offset: complex

    @property
    def conversion(self):
        return abs(self.iq) / (2 / math.pi * abs(self.output))

    @property
    def phase_error(self):
        return wrap(np.angle(self.iq) - np.angle(self.output))


def wrap(angle):
    return (angle + math.pi) % (2 * math.pi) - math.pi


def crossings(time, values, level, rising=True):
    """Times at which values pass level, linearly interpolated."""
    above = values >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def logic_level(dclk):
    """Half of the DCLK record's high level, the threshold of every logic record."""
    high, low = float(np.max(dclk)), float(np.min(dclk))
    if not high - low > 0.5:
        raise waves.MeasureError(f"DCLK swings only from {low:.3g} to {high:.3g} V")
    return (high + low) / 2


def sessions(time, demod, dclk, level):
    """Every DEMOD session, with its reference edge and LO period.

    DEMOD must rise while DCLK is low and at least half a DCLK period before the
    next rising edge, and DCLK must hold its period while DEMOD is high, or the
    count of edges to the LO's start is not exact.
    """
    rises, falls = crossings(time, demod, level), crossings(time, demod, level, rising=False)
    edges = crossings(time, dclk, level)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        fall = float(later[0]) if len(later) else float(time[-1])
        inside = edges[(edges > rise) & (edges < fall)]
        if len(inside) < REFERENCE_EDGE + 2:
            raise waves.MeasureError(f"only {len(inside)} DCLK edges in the DEMOD session from {rise * 1e6:.3f} us")
        steps = np.diff(inside)
        step = float(np.median(steps))
        if np.max(np.abs(steps - step)) > STEADY_CLOCK * step:
            raise waves.MeasureError(f"DCLK changes its period in the DEMOD session from {rise * 1e6:.3f} us")
        if np.interp(rise, time, dclk) >= level or inside[0] - rise < step / 2:
            raise waves.MeasureError(f"DEMOD rises at {rise * 1e6:.4f} us, not while DCLK is low and half a "
                                     f"period before its next rising edge")
        found.append(Session(float(rise), fall, float(inside[REFERENCE_EDGE - 1]), DCLK_PER_LO * step))
    if not found:
        raise waves.MeasureError("DEMOD never rises")
    return found


def halves(time, read, pol, level, found, extra=None):
    """Every POL half of every read, from the schedule records.

    A half is a stretch in which the read record holds a whole number of at least 1
    and POL does not change. Its window starts eight filter time constants in and
    holds as many whole LO periods as the stretch leaves. EXTRA is another record
    whose level in the half is kept (the tone's frequency or the sense switches).
    A stretch shorter than a DCLK period is a record passing through a number on
    its way to another, and is skipped.
    """
    number = np.rint(read)
    valid = (number >= 1) & (np.abs(read - number) < READ_TOLERANCE)
    state = np.where(valid, number * 2 + (pol >= level), -1)
    changes = np.nonzero(np.diff(state))[0] + 1
    shortest = min(one.period for one in found) / DCLK_PER_LO
    result, seen = [], set()
    for first, last in zip(np.r_[0, changes], np.r_[changes, len(time)] - 1):
        if state[first] < 0 or time[last] - time[first] < shortest:
            continue
        key = (int(number[first]), bool(pol[first] >= level))
        if key in seen:
            raise waves.MeasureError(f"read {key[0]} has two parts with POL {'high' if key[1] else 'low'}")
        seen.add(key)
        start, stop = float(time[first]), float(time[last])
        owner = [one for one in found if one.rise < start and stop <= one.fall]
        if not owner:
            raise waves.MeasureError(f"read {key[0]} lies outside every DEMOD session")
        session = owner[0]
        begin = start + SETTLE
        periods = math.floor((stop - begin) / session.period + 1e-9)
        if periods < 1:
            raise waves.MeasureError(f"read {key[0]} lasts {(stop - start) * 1e6:.2f} us, too short to settle "
                                     f"and average a whole LO period")
        value = math.nan
        if extra is not None:
            part = extra[first:last + 1]
            value = float(np.mean(part))
            if np.ptp(part) > 1e-6 * max(1.0, abs(value)):
                raise waves.MeasureError(f"read {key[0]} changes its conditions while it reads")
        result.append(Half(key[0], key[1], start, stop, session, begin, begin + periods * session.period, value))
    if not result:
        raise waves.MeasureError("the schedule record holds no read")
    return result


def average(time, values, half):
    return float(np.mean(waves.window(time, values, half.begin, half.end)[1]))


def pairs(found):
    """The POL-low and POL-high halves of each read, which must share a session."""
    result = {}
    for number in sorted({half.read for half in found}):
        low = [half for half in found if half.read == number and not half.pol]
        high = [half for half in found if half.read == number and half.pol]
        if len(low) != 1 or len(high) != 1:
            raise waves.MeasureError(f"read {number} lacks its POL-{'low' if not low else 'high'} part")
        if low[0].session != high[0].session:
            raise waves.MeasureError(f"read {number} has its two POL parts in different DEMOD sessions")
        result[number] = (low[0], high[0])
    return result


def demodulated(table, low, high):
    """I - jQ of a read, and the offset that the two POL reads take out, as I - jQ."""
    time = waves.column(table, "time")
    values = []
    for plus, minus in (("v(ioutp)", "v(ioutn)"), ("v(qoutp)", "v(qoutn)")):
        difference = waves.column(table, plus) - waves.column(table, minus)
        values.append((average(time, difference, low), average(time, difference, high)))
    (i_low, i_high), (q_low, q_high) = values
    return complex((i_low - i_high) / 2, -(q_low - q_high) / 2), complex((i_low + i_high) / 2, -(q_low + q_high) / 2)


def tone(table, half, frequency):
    """A e^{j phi} of OUTP - OUTN = A sin(omega (t - t_ref) + phi) over the window of a half."""
    time = waves.column(table, "time") - half.session.reference
    output = waves.column(table, "v(outp)") - waves.column(table, "v(outn)")
    reference = half.session.reference
    amplitude, phase, _ = waves.sine_fit(time, output, frequency, half.begin - reference, half.end - reference)
    return amplitude * complex(math.cos(phase), math.sin(phase))


def reads(table):
    """Every read of the demod bench's table."""
    time = waves.column(table, "time")
    dclk = waves.column(table, "v(dclk_src)")
    level = logic_level(dclk)
    found = sessions(time, waves.column(table, "v(demod_src)"), dclk, level)
    parts = halves(time, waves.column(table, "v(read)"), waves.column(table, "v(pol_src)"), level, found,
                   extra=waves.column(table, "v(tone_mhz)"))
    result = []
    for number, (low, high) in pairs(parts).items():
        tone_hz = low.level * 1e6
        if not tone_hz > 0 or abs(high.level * 1e6 / tone_hz - 1) > SAME_FREQUENCY:
            raise waves.MeasureError(f"read {number} has no steady tone")
        iq, offset = demodulated(table, low, high)
        output = (tone(table, low, tone_hz) + tone(table, high, tone_hz)) / 2
        result.append(Read(number, low.session.frequency, tone_hz, iq, output, offset))
    return result


def near(value, wanted):
    return abs(value / wanted - 1) <= SAME_FREQUENCY


def roles(found):
    """The two 1 MHz reads, the 100 kHz read and the 3f read, by their LO and tone."""
    pair = [one for one in found if near(one.lo_hz, PAIR_HZ) and near(one.tone_hz, one.lo_hz)]
    flat = [one for one in found if near(one.lo_hz, FLAT_HZ) and near(one.tone_hz, one.lo_hz)]
    third = [one for one in found if near(one.lo_hz, PAIR_HZ) and near(one.tone_hz, THIRD * one.lo_hz)]
    other = [one for one in found if one not in pair + flat + third]
    if other:
        raise waves.MeasureError(f"read {other[0].read} (LO {other[0].lo_hz:.4g} Hz, tone {other[0].tone_hz:.4g} Hz) "
                                 f"is none of the bench's reads")
    if len(pair) != 2 or len(flat) != 1 or len(third) != 1:
        raise waves.MeasureError(f"{len(pair)} reads at 1 MHz, {len(flat)} at 100 kHz and {len(third)} at 3f, "
                                 f"not 2, 1 and 1")
    if abs(math.sin(np.angle(pair[0].output) - np.angle(pair[1].output))) < QUADRATURE:
        raise waves.MeasureError("the two 1 MHz tones are not 90 deg apart")
    return pair, flat[0], third[0]


def channel_gains(pair):
    """Complex gains G_I and G_Q of the two channels, from two reads 90 deg apart.

    Each read k gives u_k + j v_k = (I_k - jQ_k) / ((2/pi) A_k) for an output tone of
    phase phi_k. A channel that converts with gain g and adds a phase theta reads
    u_k = Re(G_I e^{j phi_k}) and v_k = Im(G_Q e^{j phi_k}), with G = g e^{j theta}.
    Written out, u_k = Re(G_I) cos phi_k - Im(G_I) sin phi_k and v_k = Re(G_Q) sin
    phi_k + Im(G_Q) cos phi_k, two linear equations for each channel's two unknowns,
    whose determinant is sin(phi_1 - phi_2). An ideal demodulator gives G_I = G_Q = 1.
    """
    phases = [float(np.angle(one.output)) for one in pair]
    normal = [one.iq / (2 / math.pi * abs(one.output)) for one in pair]
    in_phase = np.array([[math.cos(phi), -math.sin(phi)] for phi in phases])
    quadrature = np.array([[math.sin(phi), math.cos(phi)] for phi in phases])
    try:
        gain_i = np.linalg.solve(in_phase, [value.real for value in normal])
        gain_q = np.linalg.solve(quadrature, [value.imag for value in normal])
    except np.linalg.LinAlgError:
        raise waves.MeasureError("the two 1 MHz reads do not separate the I and Q gains") from None
    return complex(*gain_i), complex(*gain_q)


def figures(found):
    pair, flat, third = roles(found)
    gain_i, gain_q = channel_gains(pair)
    conversion = math.sqrt((abs(gain_i) ** 2 + abs(gain_q) ** 2) / 2)
    return {
        "phase_error_deg": max(abs(math.degrees(one.phase_error)) for one in pair),
        "conversion_1m": conversion,
        "conversion_100k": flat.conversion,
        "conversion_ratio": conversion / flat.conversion,
        "iq_mismatch_pct": abs(abs(gain_i) / abs(gain_q) - 1) * 100,
        "rejection_3f_db": 20 * math.log10(conversion / third.conversion),
        "gain_i": abs(gain_i),
        "gain_q": abs(gain_q),
        "phase_i_deg": math.degrees(np.angle(gain_i)),
        "phase_q_deg": math.degrees(np.angle(gain_q)),
        "phase_error_100k_deg": math.degrees(flat.phase_error),
        "output_1m_mv": 1e3 * float(np.mean([abs(one.output) for one in pair])),
        "output_100k_mv": 1e3 * abs(flat.output),
        "offset_mv": 1e3 * max(max(abs(one.offset.real), abs(one.offset.imag)) for one in found),
    }


def measure(folder):
    operating.check_powered(operating.read_log(folder))
    waves.report(**figures(reads(waves.read_table(folder / "demod.txt"))))


if __name__ == "__main__":
    waves.main(measure)
