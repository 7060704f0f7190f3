"""loop bench: loop gain of the TIA feedback loop by double injection, at 0 and 10 uA
ambient (files loop_N_v.txt, loop_N_i.txt; the _v files also carry vin, vd1).

Prints pm_deg (worst phase margin over every unity crossing at both points), fc_mhz,
fl_khz and ncross (highest and lowest crossing, number of crossings at 0 uA),
pm_0u_deg, pm_10u_deg, fd1_mhz (upper -3 dB corner of v(d1)/v(in) relative to 100 kHz),
t100k_db (|T| at 100 kHz) and abeta100k_db (|v(d1)/v(in)| |v(in)/v(RET)| at 100 kHz)."""
import os

from meas.lib import about, corner, db_at, need_crossings, read_loop, run, run_dir


def compute(argv):
    files = {n: [os.path.join(run_dir(), f"loop_{n}_{r}.txt") for r in "vi"] for n in (0, 10)}
    f, t, v = read_loop(*files[0], extra=["vin", "vd1"])
    f10, t10, _ = read_loop(*files[10])
    with about(*files[0]):
        cross = need_crossings(f, t)
        t100k = db_at(f, t, 1e5)
    with about(files[0][0]):
        a1 = v["vd1"] / v["vin"]
        fd1 = corner(f, a1, 1e5, "high")
        abeta = db_at(f, a1, 1e5) + db_at(f, v["vin"] / v["vr"], 1e5)
    with about(*files[10]):
        cross10 = need_crossings(f10, t10)
    pm0, pm10 = min(pm for _, pm in cross), min(pm for _, pm in cross10)
    return [("pm_deg", min(pm0, pm10)), ("fc_mhz", cross[-1][0] / 1e6),
            ("fl_khz", cross[0][0] / 1e3), ("ncross", len(cross)),
            ("pm_0u_deg", pm0), ("pm_10u_deg", pm10), ("fd1_mhz", fd1 / 1e6),
            ("t100k_db", t100k), ("abeta100k_db", abeta)]


if __name__ == "__main__":
    run(compute)
