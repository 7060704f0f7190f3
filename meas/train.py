"""train bench: transimpedance of each pulse of a train. Arguments FILE --width W
--pulses A1@T1,A2@T2,...; the file has columns time, vout.

Each pulse as in meas.pulse, its baseline just before its own start. Prints
zt_min_dbohm, zt_max_dbohm and zt_pN_dbohm for pulse N = 1, 2, ..."""
import os

from meas.lib import Args, about, parse_pulses, pulse_step, read, run, run_dir, zt_dbohm


def compute(argv):
    args = Args(prog="meas.train")
    args.add_argument("file")
    args.add_argument("--width", type=float, required=True)
    args.add_argument("--pulses", required=True)
    a = args.parse_args(argv)
    train = parse_pulses(a.pulses)
    path = os.path.join(run_dir(), a.file)
    cols = read(path, ["time", "vout"])
    with about(path):
        zt = [zt_dbohm(pulse_step(cols["time"], cols["vout"], t0, a.width), amp) for amp, t0 in train]
    return [("zt_min_dbohm", min(zt)), ("zt_max_dbohm", max(zt))] + [
        (f"zt_p{n}_dbohm", z) for n, z in enumerate(zt, start=1)]


if __name__ == "__main__":
    run(compute)
