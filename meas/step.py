"""step bench: recovery of the receiver after an ambient step or an en edge.

Arguments:
  --amp A --width W --sign S   the pulses (height, width, direction of the output's move)
  --period P --first T         a pulse starts at T + k P in every run
  --dc FILE                    `name = number` lines: d1's solved DC levels
  --settled KEY=FILE:TEND:DC   a run that starts settled at one ambient: its d1 at the
                               first sample must be within 10 mV of DC (a name in the dc
                               file), and its last whole pulse period before TEND is the
                               settled state KEY
  --plateau NAME=FILE:TA:TB:KEY  a plateau from TA (end of the edge) to TB, whose final
                               state is KEY
  --peak NAME=FILE             greatest isink over a run
Files have columns time, vout, d1, isink.

On a plateau, NAME_ms is the time from TA after which d1 stays within 50 mV of the
settled state (the same phase of its period, so each pulse's own swing of d1 counts
as settled) AND every pulse reads within 1 dB of the plateau's settled transimpedance,
the median of its last five pulses (a pulse that is out counts until its end). A
plateau whose d1 is out at its end, whose last five pulses do not agree within 1 dB,
or whose settled transimpedance is more than 1 dB from that of the settled state
(pulses that read nothing, or still drifting), never recovers: its figure is TB - TA. Each pulse's step
is taken on a local sloped baseline (meas.lib.pulse_step_sloped). Also printed:
NAME_zt_dbohm (the settled transimpedance), NAME_d1_end_mv (d1's largest distance from
the settled state over the last pulse period), settled_KEY_zt_dbohm, and NAME_ua for
each --peak."""
import os
import re

import numpy as np

from meas.lib import (Args, MeasError, about, periodic_error, pulse_step_sloped, read,
                      read_figures, run, run_dir, stays_within, zt_signed_dbohm)

D1_TOL = 0.05  # V
ZT_TOL = 1.0  # dB
DC_TOL = 0.01  # V: a settled run's start against the solved DC point
LAST = 5
COLUMNS = ["time", "vout", "d1", "isink"]


def fields(text, option, n):
    """Parse NAME=F1:F2:... into (NAME, [F1, F2, ...]) with n fields."""
    name, sep, rest = text.partition("=")
    parts = rest.split(":")
    if not sep or not re.fullmatch(r"\w+", name) or len(parts) != n or not all(parts):
        raise MeasError(f"{option} '{text}' is not NAME=" + ":".join(f"F{k + 1}" for k in range(n)))
    return name, parts


def number(text, option):
    try:
        return float(text)
    except ValueError:
        raise MeasError(f"{option}: '{text}' is not a number") from None


class Pulses:
    def __init__(self, amp, width, sign, period, first):
        self.amp, self.width, self.sign, self.period, self.first = amp, width, sign, period, first

    def starts(self, t1, t2):
        """Pulse starts with the baseline window [t0 - 2W, t0) and the pulse inside [t1, t2]."""
        k1 = int(np.ceil((t1 + 2 * self.width - self.first) / self.period - 1e-9))
        k2 = int(np.floor((t2 - self.width - self.first) / self.period + 1e-9))
        return [self.first + k * self.period for k in range(max(k1, 0), k2 + 1)]

    def zt(self, t, vout, t0):
        return zt_signed_dbohm(pulse_step_sloped(t, vout, t0, self.width), self.amp, self.sign)


def settled_state(pulses, cols, tend, d1_dc):
    """(template start, zt) of a run that starts settled; its start is checked against d1_dc."""
    t, d1 = cols["time"], cols["d1"]
    order = np.argsort(t, kind="stable")
    if abs(d1[order[0]] - d1_dc) > DC_TOL:
        raise MeasError(f"d1 starts at {d1[order[0]]:.4f} V, not at its solved DC level "
                        f"{d1_dc:.4f} V: the transient began from another operating point")
    starts = [t0 for t0 in pulses.starts(t[order[0]], tend) if t0 + pulses.period <= tend]
    if not starts:
        raise MeasError(f"no whole pulse period before {tend:g} s")
    zt = float(np.median([pulses.zt(t, cols["vout"], t0) for t0 in starts]))
    return starts[-1], zt


def plateau(pulses, cols, ta, tb, ref, t_template, zt_ref):
    """(recovery time, settled zt, d1's distance at the end) of one plateau."""
    t = cols["time"]
    starts = pulses.starts(ta, tb)
    if len(starts) < LAST:
        raise MeasError(f"plateau {ta:g} to {tb:g} s holds {len(starts)} pulses, need {LAST}")
    zt = np.array([pulses.zt(t, cols["vout"], t0) for t0 in starts])
    settled = float(np.median(zt[-LAST:]))
    off = np.abs(zt - settled) > ZT_TOL
    if np.any(off[-LAST:]) or abs(settled - zt_ref) > ZT_TOL:
        t_zt = tb
    elif np.any(off):
        t_zt = starts[int(np.nonzero(off)[0][-1])] + pulses.width
    else:
        t_zt = ta
    te, err = periodic_error(t, cols["d1"], ref["time"], ref["d1"], t_template, pulses.period, ta, tb)
    t_d1 = stays_within(te, err, D1_TOL)
    end = float(err[te >= tb - pulses.period].max())
    return max(t_zt, t_d1) - ta, settled, end


def compute(argv):
    args = Args(prog="meas.step")
    for opt in ("--amp", "--width", "--period", "--first"):
        args.add_argument(opt, type=float, required=True)
    args.add_argument("--sign", type=int, required=True)
    args.add_argument("--dc", required=True)
    args.add_argument("--settled", action="append", required=True)
    args.add_argument("--plateau", action="append", required=True)
    args.add_argument("--peak", action="append", default=[])
    a = args.parse_args(argv)
    if not (a.amp > 0 and a.width > 0 and a.period > 3 * a.width):
        raise MeasError("need amp > 0, width > 0 and period > 3 width")
    pulses = Pulses(a.amp, a.width, a.sign, a.period, a.first)
    root = run_dir()
    files = {}

    def load(name):
        if name not in files:
            path = os.path.join(root, name)
            files[name] = (path, read(path, COLUMNS))
        return files[name]

    settled_args = [fields(s, "--settled", 3) for s in a.settled]
    plateau_args = [fields(p, "--plateau", 4) for p in a.plateau]
    peak_args = [fields(p, "--peak", 1) for p in a.peak]
    dc_path = os.path.join(root, a.dc)
    dc = read_figures(dc_path, [f[2] for _, f in settled_args])

    out, states = [], {}
    for key, (fname, tend, dcname) in settled_args:
        path, cols = load(fname)
        with about(path):
            states[key] = (cols, *settled_state(pulses, cols, number(tend, "--settled"), dc[dcname]))
        out.append((f"settled_{key}_zt_dbohm", states[key][2]))
    for name, (fname, ta, tb, key) in plateau_args:
        if key not in states:
            raise MeasError(f"--plateau {name}: no settled state '{key}'")
        path, cols = load(fname)
        ta, tb = number(ta, "--plateau"), number(tb, "--plateau")
        if not tb > ta:
            raise MeasError(f"--plateau {name}: empty")
        ref, t_template, zt_ref = states[key]
        with about(path):
            rec, zt, end = plateau(pulses, cols, ta, tb, ref, t_template, zt_ref)
        out += [(f"{name}_ms", 1e3 * rec), (f"{name}_zt_dbohm", zt), (f"{name}_d1_end_mv", 1e3 * end)]
    for name, (fname,) in peak_args:
        _, cols = load(fname)
        out.append((f"{name}_ua", 1e6 * float(cols["isink"].max())))
    return out


if __name__ == "__main__":
    run(compute)
