"""Gain settings: figures of the ac_gain, noise_gain, loop_gain and pulse_gain
benches, one file (or pair) per setting, named after the setting in kOhm.

ac: ac_<s>k.txt (frequency, zt_re, zt_im) for s = 100 and each other setting;
prints zt_<s>k_dbohm, ratio_<s>k_db (Zt at 1 MHz minus the 100 kOhm run's),
f3db_high_<s>k_mhz and f3db_low_<s>k_khz.

noise: noise_<s>k.txt (frequency, inoise_spectrum); prints in_rms_<s>k_pa, the RMS
density over 100 kHz-10 MHz.

loop: loop_<s>k_<a>_v.txt and _i.txt at a = 0 and 10 uA; prints pm_<s>k_deg (worst
margin over every crossing at both points) and fc_<s>k_mhz (highest crossing, 0 uA).

pulse: pulse_<s>k.txt (time, vout) with a test pulse at 5 us (and at 25 kOhm a second,
shorter one at 25 us), and ac1m_<s>k.txt, the same setting's Zt at 1 MHz; prints
pulse_<s>k_dbohm and pulse_err_<s>k_db (pulse minus ac), and pulse_short_25k_dbohm,
pulse_err_short_25k_db.

switch: gain.txt (time, vout, out1, vsup): pulses of 1 us every 20 us while the setting
steps 100 -> 500 -> 25 -> 100 kOhm, and ac1m_<s>k.txt for those settings. For each edge
it prints settle_to<s>k_us, the time from the edge to the end of the first pulse from
which every pulse up to the next edge reads within 1 dB of Zt at 1 MHz, and
draw_to<s>k, out1's largest move (1 us average) between pulses in the 60 us after the
edge over its room vdd - out1 before it (the sections' charge drawn through M2, against I2). A
stretch whose last pulse is still off by more than 1 dB is an error."""
import os

import numpy as np

from meas.lib import (MeasError, about, corner, db_at, need_crossings, pulse_step, pulse_step_sloped, read, read_complex,
                      read_loop, rms_density, run, run_dir, zt_dbohm)

SETTINGS = (25, 50, 200, 500)
F_MID = 1e6


def zt_file(setting):
    path = os.path.join(run_dir(), f"ac_{setting}k.txt")
    f, (zt,) = read_complex(path, "frequency", ["zt"])
    return path, f, zt


def ac(argv):
    path, f, zt = zt_file(100)
    with about(path):
        ref = db_at(f, zt, F_MID)
    out = [("zt_100k_dbohm", ref)]
    for s in SETTINGS:
        path, f, zt = zt_file(s)
        with about(path):
            z = db_at(f, zt, F_MID)
            out += [(f"zt_{s}k_dbohm", z), (f"ratio_{s}k_db", z - ref),
                    (f"f3db_high_{s}k_mhz", corner(f, zt, F_MID, "high") / 1e6),
                    (f"f3db_low_{s}k_khz", corner(f, zt, F_MID, "low") / 1e3)]
    return out


def noise(argv):
    out = []
    for s in SETTINGS:
        path = os.path.join(run_dir(), f"noise_{s}k.txt")
        cols = read(path, ["frequency", "inoise_spectrum"])
        with about(path):
            out.append((f"in_rms_{s}k_pa", rms_density(cols["frequency"], cols["inoise_spectrum"], 100e3, 10e6) * 1e12))
    return out


def loop(argv):
    out = []
    for s in SETTINGS:
        worst = None
        for a in (0, 10):
            files = [os.path.join(run_dir(), f"loop_{s}k_{a}_{r}.txt") for r in "vi"]
            f, t, _ = read_loop(*files)
            with about(*files):
                cross = need_crossings(f, t)
            pm = min(m for _, m in cross)
            worst = pm if worst is None else min(worst, pm)
            if a == 0:
                fc = cross[-1][0]
        out += [(f"pm_{s}k_deg", worst), (f"fc_{s}k_mhz", fc / 1e6)]
    return out


def ac_reference(setting):
    path = os.path.join(run_dir(), f"ac1m_{setting}k.txt")
    f, (zt,) = read_complex(path, "frequency", ["zt"])
    with about(path):
        return db_at(f, zt, F_MID)


# (name, start, amplitude, width) of each setting's test pulses
PULSES = {25: [("", 5e-6, 1.5e-6, 1e-6), ("short_", 25e-6, 3e-6, 0.5e-6)],
          50: [("", 5e-6, 1e-6, 1e-6)],
          200: [("", 5e-6, 0.25e-6, 1e-6)],
          500: [("", 5e-6, 0.1e-6, 1e-6)]}


def pulse(argv):
    out = []
    for s, pulses in PULSES.items():
        ref = ac_reference(s)
        path = os.path.join(run_dir(), f"pulse_{s}k.txt")
        cols = read(path, ["time", "vout"])
        with about(path):
            for name, t0, amp, width in pulses:
                zt = zt_dbohm(pulse_step(cols["time"], cols["vout"], t0, width), amp)
                out += [(f"pulse_{name}{s}k_dbohm", zt), (f"pulse_err_{name}{s}k_db", zt - ref)]
    return out


# the switching bench's sequence: (edge time, new setting), pulse train, amplitudes
EDGES = ((60e-6, 500), (220e-6, 25), (380e-6, 100))
TRAIN = (10e-6, 20e-6, 27, 1e-6)
AMPS = {100: 0.2e-6, 500: 0.1e-6, 25: 0.2e-6}
SETTLED_DB = 1.0
DRAW_WINDOW = 60e-6
DRAW_AVERAGE = 1e-6
DRAW_STEP = 10e-9
PULSE_SHADOW = 8e-6


def setting_at(t):
    setting = 100
    for edge, new in EDGES:
        if t >= edge:
            setting = new
    return setting


def settle_time(edge, end, starts, errors, width):
    """Edge to the end of the first pulse after which every pulse before end is within
    SETTLED_DB; the stretch's last pulse must be."""
    inside = [(t0, e) for t0, e in zip(starts, errors) if edge < t0 < end]
    if not inside:
        raise MeasError(f"no pulse between {edge:g} s and {end:g} s")
    if abs(inside[-1][1]) > SETTLED_DB:
        raise MeasError(f"the last pulse before {end:g} s reads {inside[-1][1]:+.2f} dB off its setting")
    first = len(inside) - 1
    while first > 0 and abs(inside[first - 1][1]) <= SETTLED_DB:
        first -= 1
    return inside[first][0] + width - edge


def draw(t, out1, vsup, edge, starts):
    """out1's largest move between pulses within DRAW_WINDOW after the edge, averaged over
    DRAW_AVERAGE (the edge's own gate feedthrough lasts nanoseconds and draws no
    charge), over the room vdd - out1 just before the edge."""
    grid = np.arange(edge - 5e-6, edge + DRAW_WINDOW, DRAW_STEP)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasError(f"the run does not cover 5 us before to {DRAW_WINDOW:g} s after the edge at {edge:g} s")
    span = int(round(DRAW_AVERAGE / DRAW_STEP))
    smooth = np.convolve(np.interp(grid, t, out1), np.ones(span) / span, mode="same")
    before = grid < edge - DRAW_AVERAGE
    base = smooth[before][span:].mean()
    room = float(np.interp(edge, t, vsup)) - base
    gap = (grid > edge) & (grid < edge + DRAW_WINDOW - DRAW_AVERAGE)
    for t0 in starts:
        gap &= ~((grid >= t0 - DRAW_AVERAGE) & (grid < t0 + PULSE_SHADOW))
    if not gap.any():
        raise MeasError(f"no samples between pulses after the edge at {edge:g} s")
    return float(np.max(np.abs(smooth[gap] - base))) / room


def switch(argv):
    path = os.path.join(run_dir(), "gain.txt")
    cols = read(path, ["time", "vout", "out1", "vsup"])
    refs = {s: ac_reference(s) for s in AMPS}
    first, period, count, width = TRAIN
    starts = [first + k * period for k in range(count)]
    out = []
    with about(path):
        t, vout = cols["time"], cols["vout"]
        errors = []
        for t0 in starts:
            s = setting_at(t0)
            errors.append(zt_dbohm(pulse_step_sloped(t, vout, t0, width), AMPS[s]) - refs[s])
        ends = [e for e, _ in EDGES[1:]] + [t[-1]]
        for (edge, s), end in zip(EDGES, ends):
            out += [(f"settle_to{s}k_us", settle_time(edge, end, starts, errors, width) * 1e6),
                    (f"draw_to{s}k", draw(t, cols["out1"], cols["vsup"], edge, starts))]
    return out


BENCHES = {"ac": ac, "noise": noise, "loop": loop, "pulse": pulse, "switch": switch}


def compute(argv):
    if not argv or argv[0] not in BENCHES:
        raise MeasError(f"arguments: first one of {', '.join(BENCHES)}")
    return BENCHES[argv[0]](argv[1:])


if __name__ == "__main__":
    run(compute)
