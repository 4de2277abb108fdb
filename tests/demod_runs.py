"""Synthetic runs of the demod and impedance benches, laid out as the decks record them."""
import math
from dataclasses import dataclass, field

import numpy as np

from tables import write_table

VDD = 1.2
VCM = 0.4
STEP = 5e-9
RAMP = 20e-9
TAU = 1 / (2 * math.pi * 200e3)


@dataclass
class Part:
    """One POL half of a read: its stretch, its tone and the I and Q that it settles to."""
    read: int
    pol: bool
    start: float
    stop: float
    tone_hz: float = 1e6
    phase: float = 0.0
    gains: tuple = (1.0, 1.0)
    extra: float = 0.0


@dataclass
class Session:
    rise: float
    fall: float
    clock_start: float
    clock_period: float
    edges: int
    parts: list = field(default_factory=list)

    @property
    def reference(self):
        return self.clock_start + 2 * self.clock_period


def clock(time, sessions):
    """DCLK of every session, high for 40% of its period, with linear edges."""
    values = np.zeros_like(time)
    for one in sessions:
        last = one.clock_start + (one.edges - 1) * one.clock_period
        keep = (time > one.clock_start - RAMP) & (time < last + one.clock_period)
        phase = (time[keep] - one.clock_start + RAMP / 2) % one.clock_period
        high = 0.4 * one.clock_period
        values[keep] = np.clip(np.minimum(phase / RAMP, (high + RAMP - phase) / RAMP), 0, 1)
    return VDD * values


def step(time, edges):
    """A record that steps between levels with linear ramps: edges are (time, level)."""
    values = np.zeros_like(time)
    level = 0.0
    for when, new in sorted(edges):
        ramp = np.clip((time - when) / RAMP, 0, 1)
        values += (new - level) * ramp
        level = new
    return values


def write_run(path, sessions, amplitude=50e-3, offsets=(3e-3, -2e-3), ripple=20e-3, kick=0.2, extra_name="v(tone_mhz)",
              stop=None, inverted=False):
    """A bench table of these sessions. Each part's I and Q settle within it from a kick.

    INVERTED makes POL low invert the LO, against its record.
    """
    end = stop or max(one.fall for one in sessions) + 1e-6
    time = np.arange(0, end, STEP)
    output = np.zeros_like(time)
    channels = {"i": np.full_like(time, offsets[0]), "q": np.full_like(time, offsets[1])}
    read_edges, pol_edges, extra_edges, demod_edges = [], [], [], []
    for one in sessions:
        demod_edges += [(one.rise, VDD), (one.fall, 0.0)]
        lo = 1 / (8 * one.clock_period)
        for part in one.parts:
            inside = (time >= part.start) & (time < part.stop)
            tau = time[inside] - one.reference
            output[inside] = amplitude * np.sin(2 * math.pi * part.tone_hz * tau + part.phase)
            sign = -1 if part.pol != inverted else 1
            gain_i, gain_q = part.gains
            settled = {"i": 2 / math.pi * amplitude * (gain_i * complex(math.cos(part.phase), math.sin(part.phase))).real,
                       "q": -2 / math.pi * amplitude * (gain_q * complex(math.cos(part.phase), math.sin(part.phase))).imag}
            since = time[inside] - part.start
            for name, offset in zip("iq", offsets):
                channels[name][inside] = (sign * settled[name] + offset + kick * np.exp(-2 * since / TAU)
                                          + ripple * np.sin(4 * math.pi * lo * tau))
            read_edges += [(part.start, part.read), (part.stop, 0.0)]
            pol_edges.append((part.start - 0.2e-6, VDD if part.pol else 0.0))
            extra_edges.append((part.start - 0.2e-6, part.extra if extra_name == "v(sense)" else part.tone_hz / 1e6))
    vectors = {
        "v(outp)": VCM + output / 2, "v(outn)": VCM - output / 2,
        "v(ioutp)": VCM + channels["i"] / 2, "v(ioutn)": VCM - channels["i"] / 2,
        "v(qoutp)": VCM + channels["q"] / 2, "v(qoutn)": VCM - channels["q"] / 2,
        "v(dclk_src)": clock(time, sessions), "v(demod_src)": step(time, demod_edges),
        "v(pol_src)": step(time, pol_edges), "v(read)": step(time, read_edges), extra_name: step(time, extra_edges),
    }
    write_table(path, "time", time, vectors)


def halves(session, first, count, lag, length, **settings):
    """COUNT consecutive parts from clock edge FIRST, each LAG clock periods then LENGTH."""
    parts, start = [], session.clock_start + (first + 0.45) * session.clock_period
    for index in range(count):
        begin = start + (lag if index else 0) * session.clock_period
        stop = start + (lag + length) * session.clock_period
        parts.append((begin, stop))
        start = stop
    return parts


def demod_sessions(pair_gains=((1.0, 1.0), (1.0, 1.0)), flat_gains=(1.0, 1.0), third=1 / 3, phases=(0.3, 0.3 + math.pi / 2),
                   flat_phase=-0.4, third_phase=1.1, swap_pol=False, fast=125e-9, slow=1.25e-6):
    """The demod bench's two sessions: 1 MHz with two tone phases and the 3f tone, then 100 kHz."""
    first = Session(0.5e-6, 0, 1e-6, fast, 480)
    stretches = halves(first, 24, 6, 4, 72)
    first.fall = first.clock_start + (480 + 0.45) * fast
    pols = [False, True, True, False, False, True]
    reads = [1, 1, 2, 2, 3, 3]
    for index, (start, stop) in enumerate(stretches):
        read = reads[index]
        tone = 3e6 if read == 3 else 1e6
        phase = third_phase if read == 3 else phases[read - 1]
        gains = (third, third) if read == 3 else pair_gains[read - 1]
        first.parts.append(Part(read, pols[index] != swap_pol, start, stop, tone, phase, gains))
    second = Session(first.fall + 0.5e-6, 0, first.fall + 1.5e-6, slow, 40)
    stretches = halves(second, 4, 2, 4, 14)
    second.fall = stretches[-1][1] + 0.2e-6
    for index, (start, stop) in enumerate(stretches):
        second.parts.append(Part(4, (index == 1) != swap_pol, start, stop, 100e3, flat_phase, flat_gains))
    return [first, second]
