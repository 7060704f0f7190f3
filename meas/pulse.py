"""pulse bench: transimpedance of one current pulse. Arguments FILE --amp A --t0 T0
--width W [--name zt]; the file has columns time, vout.

Prints NAME_dbohm = 20 log10(|top - base| / A) and NAME_sign (+1 or -1, sign of
top - base), base the mean of vout over [T0 - W, T0), top over [T0 + 0.7 W, T0 + W)."""
import os

from meas.lib import Args, about, pulse_step, read, run, run_dir, zt_dbohm


def compute(argv):
    args = Args(prog="meas.pulse")
    args.add_argument("file")
    args.add_argument("--amp", type=float, required=True)
    args.add_argument("--t0", type=float, required=True)
    args.add_argument("--width", type=float, required=True)
    args.add_argument("--name", default="zt")
    a = args.parse_args(argv)
    path = os.path.join(run_dir(), a.file)
    cols = read(path, ["time", "vout"])
    with about(path):
        step = pulse_step(cols["time"], cols["vout"], a.t0, a.width)
        return [(f"{a.name}_dbohm", zt_dbohm(step, a.amp)), (f"{a.name}_sign", 1 if step > 0 else -1)]


if __name__ == "__main__":
    run(compute)
