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
shorter one at 25 us), and ac1m_<s>k.txt, the same setting's Zt at 1 MHz; prints pulse_<s>k_dbohm and pulse_err_<s>k_db (pulse minus ac), and
pulse_short_25k_dbohm, pulse_err_short_25k_db."""
import os

from meas.lib import (MeasError, about, corner, db_at, need_crossings, pulse_step, read, read_complex,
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


# (name, start, amplitude, width) of each setting's test pulses
PULSES = {25: [("", 5e-6, 1.5e-6, 1e-6), ("short_", 25e-6, 3e-6, 0.5e-6)],
          50: [("", 5e-6, 1e-6, 1e-6)],
          200: [("", 5e-6, 0.25e-6, 1e-6)],
          500: [("", 5e-6, 0.1e-6, 1e-6)]}


def pulse(argv):
    out = []
    for s, pulses in PULSES.items():
        path = os.path.join(run_dir(), f"ac1m_{s}k.txt")
        f, (zt,) = read_complex(path, "frequency", ["zt"])
        with about(path):
            ref = db_at(f, zt, F_MID)
        path = os.path.join(run_dir(), f"pulse_{s}k.txt")
        cols = read(path, ["time", "vout"])
        with about(path):
            for name, t0, amp, width in pulses:
                zt = zt_dbohm(pulse_step(cols["time"], cols["vout"], t0, width), amp)
                out += [(f"pulse_{name}{s}k_dbohm", zt), (f"pulse_err_{name}{s}k_db", zt - ref)]
    return out


BENCHES = {"ac": ac, "noise": noise, "loop": loop, "pulse": pulse}


def compute(argv):
    if not argv or argv[0] not in BENCHES:
        raise MeasError(f"arguments: first one of {', '.join(BENCHES)}")
    return BENCHES[argv[0]](argv[1:])


if __name__ == "__main__":
    run(compute)
