"""overload bench: recovery of the pulse response after an overload. Arguments
--base T (the baseline probe's start) --width W --pitch P, then one
NAME:FILE:END:FIRST a run (the overload's last pulse ends at END, the probes start
at FIRST and repeat every P to the end of the file); columns time, vout.

Every probe is measured as in meas.pulse (its base just before its own start). For
each run NAME it prints:
  rec_NAME_us      time from END to the start of the first probe from which every
                   probe to the end of the run is within 1 % of the baseline probe
  err1_NAME_pct    error of the first probe against the baseline (signed, %)
  shift_NAME_mv    out over [END + 3 us, END + 6 us) minus out before the baseline probe
Where the last probe is still off by more than 1 %, rec_NAME_us is not printed and
rec_NAME_beyond_us gives the time from END to the last probe's start."""
import os

from meas.lib import Args, MeasError, about, mean_over, pulse_step, read, run, run_dir

TOLERANCE = 0.01


def cases(items):
    """Parse NAME:FILE:END:FIRST items into [(name, file, end, first)]."""
    out = []
    for item in items:
        parts = item.split(":")
        if len(parts) != 4:
            raise MeasError(f"run '{item}' is not NAME:FILE:END:FIRST")
        try:
            out.append((parts[0], parts[1], float(parts[2]), float(parts[3])))
        except ValueError:
            raise MeasError(f"run '{item}': END and FIRST must be numbers") from None
        if not out[-1][3] > out[-1][2]:
            raise MeasError(f"run '{item}': the first probe must start after END")
    return out


def recovery(starts, errors, end, tolerance=TOLERANCE):
    """Time from `end` to the first probe start from which every |error| <= tolerance;
    None when the last probe is still outside it."""
    k = len(errors)
    while k > 0 and abs(errors[k - 1]) <= tolerance:
        k -= 1
    if k == len(errors):
        return None
    return starts[k] - end


def compute(argv):
    args = Args(prog="meas.overload")
    args.add_argument("--base", type=float, required=True)
    args.add_argument("--width", type=float, required=True)
    args.add_argument("--pitch", type=float, required=True)
    args.add_argument("runs", nargs="+")
    a = args.parse_args(argv)
    if not a.pitch > a.width:
        raise MeasError("--pitch must be longer than --width")
    figures = []
    for name, file, end, first in cases(a.runs):
        path = os.path.join(run_dir(), file)
        cols = read(path, ["time", "vout"])
        t, v = cols["time"], cols["vout"]
        with about(path):
            base = pulse_step(t, v, a.base, a.width)
            starts = []
            while first + len(starts) * a.pitch + a.width <= t[-1]:
                starts.append(first + len(starts) * a.pitch)
            if len(starts) < 2:
                raise MeasError(f"run {name}: fewer than two probes after {first:g} s")
            errors = [pulse_step(t, v, s, a.width) / base - 1 for s in starts]
            idle = mean_over(t, v, a.base - a.width, a.base)
            shift = mean_over(t, v, end + 3e-6, end + 6e-6) - idle
        rec = recovery(starts, errors, end)
        if rec is None:
            figures.append((f"rec_{name}_beyond_us", (starts[-1] - end) * 1e6))
        else:
            figures.append((f"rec_{name}_us", rec * 1e6))
        figures += [(f"err1_{name}_pct", errors[0] * 100), (f"shift_{name}_mv", shift * 1e3)]
    return figures


if __name__ == "__main__":
    run(compute)
