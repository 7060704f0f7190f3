"""linearity bench: pulse transimpedance against pulse amplitude. Arguments
--amps A1,A2,... (uA, ascending; the first is the small-signal reference) --t0 T0
--width W [--scale S]; one file lin_<A>.txt a pulse, columns time, vout, <A> written as
listed. The pulses are S times the listed amplitudes (the deck's amp_scale).

Prints zt_<A>ua_dbohm for each pulse (as in meas.pulse, '.' in <A> written 'p', A the
listed amplitude) and
lin_1db_ua, the amplitude at which the transimpedance has moved 1 dB from the
reference's, interpolated linearly in amplitude between the two pulses around it, and
lin_1db_sign, -1 where it fell (compression) and +1 where it rose (expansion).
Where no pulse of the sweep moves 1 dB, lin_1db_ua is not printed and
lin_1db_beyond_ua gives the largest amplitude swept."""
import os

from meas.lib import Args, MeasError, about, pulse_step, read, run, run_dir, zt_dbohm

DROP_DB = 1.0


def amplitudes(text):
    """Parse A1,A2,... (uA) into [(text, value)]; positive and ascending."""
    out = []
    for item in text.split(","):
        try:
            value = float(item)
        except ValueError:
            raise MeasError(f"--amps '{text}' is not a list of numbers") from None
        if not value > 0:
            raise MeasError(f"--amps: amplitude {item} is not positive")
        if out and value <= out[-1][1]:
            raise MeasError(f"--amps '{text}' is not ascending")
        out.append((item, value))
    if len(out) < 2:
        raise MeasError("--amps needs a reference and at least one more amplitude")
    return out


def compression_point(amps, zt, drop=DROP_DB):
    """First amplitude at which zt has moved `drop` dB from zt[0], down (compression)
    or up (expansion), interpolated linearly in amplitude: (amplitude, -1 or +1), or
    None if no amplitude of the sweep reaches it."""
    off = [abs(z - zt[0]) for z in zt]
    for k in range(1, len(amps)):
        if off[k] >= drop:
            a0, a1, f0, f1 = amps[k - 1], amps[k], off[k - 1], off[k]
            return a0 + (drop - f0) / (f1 - f0) * (a1 - a0), (1 if zt[k] > zt[0] else -1)
    return None


def compute(argv):
    args = Args(prog="meas.linearity")
    args.add_argument("--amps", required=True)
    args.add_argument("--t0", type=float, required=True)
    args.add_argument("--width", type=float, required=True)
    args.add_argument("--scale", type=float, default=1.0)
    a = args.parse_args(argv)
    if not a.scale > 0:
        raise MeasError(f"--scale {a.scale:g} is not positive")
    sweep = [(text, value * a.scale) for text, value in amplitudes(a.amps)]
    zt = []
    for text, value in sweep:
        path = os.path.join(run_dir(), f"lin_{text}.txt")
        cols = read(path, ["time", "vout"])
        with about(path):
            zt.append(zt_dbohm(pulse_step(cols["time"], cols["vout"], a.t0, a.width), value * 1e-6))
    figures = [(f"zt_{text.replace('.', 'p')}ua_dbohm", z) for (text, _), z in zip(sweep, zt)]
    point = compression_point([v for _, v in sweep], zt)
    if point is None:
        return figures + [("lin_1db_beyond_ua", sweep[-1][1])]
    return figures + [("lin_1db_ua", point[0]), ("lin_1db_sign", point[1])]


if __name__ == "__main__":
    run(compute)
