"""flicker bench: pulses on a receiver under 120 Hz lamp flicker. Arguments FILE
--width W --sign S --pulses A1@T1,... --period P --count N --window T1:T2; the file
has columns time, vout, d1, x and the rooms r_m1, r_m4, r_m3 (the devices d1 moves)
and r_m2, r_m5, r_m5c (those at x), in volts.

The pattern of --pulses repeats N times, P apart. Each pulse's step is taken on a
baseline fitted just before it and carried on under it (meas.lib.pulse_step_sloped),
so the flicker's own slope at vout does not count; a step the wrong way (sign S of
the output's move for a rising photocurrent) reads 0 dBOhm. Prints zt_min_dbohm and
zt_max_dbohm over every pulse (with the time of each, in ms), the least room over
the window at d1 (d1_room_mv) and at x (x_room_mv) and of each device, and the
peak-to-peak of d1 and x over the window (d1_pp_mv, x_pp_mv)."""
import os

import numpy as np

from meas.lib import (Args, MeasError, about, least, parse_pulses, peak_to_peak,
                      pulse_step_sloped, pulse_times, read, run, run_dir, zt_signed_dbohm)

D1_DEVICES = ("m1", "m4", "m3")
X_DEVICES = ("m2", "m5", "m5c")


def span(text):
    """Parse T1:T2 into (t1, t2)."""
    try:
        t1, t2 = (float(x) for x in text.split(":"))
    except ValueError:
        raise MeasError(f"--window '{text}' is not T1:T2") from None
    if not t2 > t1:
        raise MeasError(f"--window '{text}' is empty")
    return t1, t2


def compute(argv):
    args = Args(prog="meas.flicker")
    args.add_argument("file")
    args.add_argument("--width", type=float, required=True)
    args.add_argument("--sign", type=int, required=True)
    args.add_argument("--pulses", required=True)
    args.add_argument("--period", type=float, required=True)
    args.add_argument("--count", type=int, required=True)
    args.add_argument("--window", required=True)
    a = args.parse_args(argv)
    pulses = pulse_times(parse_pulses(a.pulses), a.period, a.count)
    t1, t2 = span(a.window)
    path = os.path.join(run_dir(), a.file)
    rooms = [f"r_{d}" for d in D1_DEVICES + X_DEVICES]
    cols = read(path, ["time", "vout", "d1", "x"] + rooms)
    t = cols["time"]
    with about(path):
        if pulses[0][1] - 2 * a.width < t1 or pulses[-1][1] + a.width > t2:
            raise MeasError(f"pulses from {pulses[0][1]:g} to {pulses[-1][1]:g} s do not fit "
                            f"the window {t1:g} to {t2:g} s")
        zt = np.array([zt_signed_dbohm(pulse_step_sloped(t, cols["vout"], t0, a.width), amp, a.sign)
                       for amp, t0 in pulses])
        room = {d: 1e3 * least(t, cols[f"r_{d}"], t1, t2) for d in D1_DEVICES + X_DEVICES}
        d1_pp = 1e3 * peak_to_peak(t, cols["d1"], t1, t2)
        x_pp = 1e3 * peak_to_peak(t, cols["x"], t1, t2)
    kmin, kmax = int(np.argmin(zt)), int(np.argmax(zt))
    return [("zt_min_dbohm", zt[kmin]), ("zt_max_dbohm", zt[kmax]),
            ("zt_min_at_ms", 1e3 * pulses[kmin][1]), ("zt_max_at_ms", 1e3 * pulses[kmax][1]),
            ("pulses", len(pulses)),
            ("d1_room_mv", min(room[d] for d in D1_DEVICES)),
            ("x_room_mv", min(room[d] for d in X_DEVICES))] + [
        (f"room_{d}_mv", room[d]) for d in D1_DEVICES + X_DEVICES] + [
        ("d1_pp_mv", d1_pp), ("x_pp_mv", x_pp)]


if __name__ == "__main__":
    run(compute)
