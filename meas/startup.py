"""startup bench: settling of the reference current. Arguments FILE:TJUDGE:PREFIX ...,
each file with columns time, iref (A).

Prints PREFIX_err_pct (max |i - i_final| / |i_final| * 100 for time >= TJUDGE, i_final
the last sample) and PREFIX_final_ua."""
import os

from meas.lib import Args, MeasError, about, read, run, run_dir, settling


def compute(argv):
    args = Args(prog="meas.startup")
    args.add_argument("runs", nargs="+", metavar="FILE:TJUDGE:PREFIX")
    out = []
    for spec in args.parse_args(argv).runs:
        try:
            file, tjudge, prefix = spec.rsplit(":", 2)
            tjudge = float(tjudge)
        except ValueError:
            raise MeasError(f"argument '{spec}' is not FILE:TJUDGE:PREFIX") from None
        path = os.path.join(run_dir(), file)
        cols = read(path, ["time", "iref"])
        with about(path):
            final, err = settling(cols["time"], cols["iref"], tjudge)
        out += [(f"{prefix}_err_pct", err), (f"{prefix}_final_ua", final * 1e6)]
    return out


if __name__ == "__main__":
    run(compute)
