"""servo bench: loop gain of the ambient-current servo by double injection, TIA loop
closed, at 0, 1, 10 and 20 uA ambient (files servo_N_v.txt, servo_N_i.txt).

Prints pm_deg (worst phase margin over every unity crossing at 0, 1 and 10 uA),
pm_20u_deg, and for each point fs_Nu_hz (highest crossing) and ph10_Nu_deg (angle of T
at 10 Hz, unwrapped from the lowest frequency, 1 Hz). A point whose |T| never reaches 1 is an error."""
import os

from meas.lib import about, need_crossings, phase_from_start, read_loop, run, run_dir

POINTS = (0, 1, 10, 20)


def compute(argv):
    worst, figs = {}, []
    for n in POINTS:
        files = [os.path.join(run_dir(), f"servo_{n}_{r}.txt") for r in "vi"]
        f, t, _ = read_loop(*files)
        with about(*files):
            cross = need_crossings(f, t)
            worst[n] = min(pm for _, pm in cross)
            figs += [(f"fs_{n}u_hz", cross[-1][0]),
                     (f"ph10_{n}u_deg", phase_from_start(f, t, 10.0))]
    return [("pm_deg", min(worst[n] for n in (0, 1, 10))), ("pm_20u_deg", worst[20])] + figs


if __name__ == "__main__":
    run(compute)
