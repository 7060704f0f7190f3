"""ac bench: transimpedance Zt = v(out)/I_photo from ac.txt (frequency, zt_re, zt_im).

Prints zt_1meg_dbohm (20 log10 |Zt| at 1 MHz), f3db_high_mhz and f3db_low_khz (the -3 dB
corners above and below 1 MHz, relative to |Zt(1 MHz)|)."""
import os

from meas.lib import about, corner, db_at, read_complex, run, run_dir


def compute(argv):
    path = os.path.join(run_dir(), "ac.txt")
    f, (zt,) = read_complex(path, "frequency", ["zt"])
    with about(path):
        return [("zt_1meg_dbohm", db_at(f, zt, 1e6)),
                ("f3db_high_mhz", corner(f, zt, 1e6, "high") / 1e6),
                ("f3db_low_khz", corner(f, zt, 1e6, "low") / 1e3)]


if __name__ == "__main__":
    run(compute)
