"""noise bench: input-referred current noise from noise.txt (zero ambient) and
noise_amb.txt (10 uA ambient), columns frequency, inoise_spectrum (A/rtHz).

Prints in_rms_pa and in_rms_amb_pa: the RMS density over 100 kHz to 10 MHz, pA/rtHz.
With noise_contrib.txt (ngspice's integrated-noise listing of the zero-ambient run over
the same band) it also prints the largest contributors, nc_<instance>_pa, in descending
order (F11), down to 0.05 pA/rtHz.

From noise_wb.txt (frequency, onoise_spectrum in V/rtHz and inoise_spectrum in A/rtHz,
zero ambient, 1 kHz to 1 GHz) it prints vout_rms_wb_mv, the RMS noise voltage at out
over that band (what one ADC sample sees), and in_rms_wb_na, the same referred to the
input through the run's own gain at 1 MHz (onoise over inoise there)."""
import math
import os

from meas.lib import about, db_at, noise_contributions, read, rms_density, run, run_dir

F1, F2 = 100e3, 10e6
WB1, WB2 = 1e3, 1e9
F_MID = 1e6


def total_rms(f, d, f1, f2):
    """RMS of the signal whose density is d, over [f1, f2]: sqrt(integral of d^2 df)."""
    return rms_density(f, d, f1, f2) * math.sqrt(f2 - f1)


def compute(argv):
    out = []
    for name, file in (("in_rms_pa", "noise.txt"), ("in_rms_amb_pa", "noise_amb.txt")):
        path = os.path.join(run_dir(), file)
        cols = read(path, ["frequency", "inoise_spectrum"])
        with about(path):
            out.append((name, rms_density(cols["frequency"], cols["inoise_spectrum"], F1, F2) * 1e12))

    path = os.path.join(run_dir(), "noise_wb.txt")
    cols = read(path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    with about(path):
        f = cols["frequency"]
        vout = total_rms(f, cols["onoise_spectrum"], WB1, WB2)
        zt_mid = 10 ** (db_at(f, cols["onoise_spectrum"] / cols["inoise_spectrum"], F_MID) / 20)
        out += [("vout_rms_wb_mv", vout * 1e3), ("in_rms_wb_na", vout / zt_mid * 1e9)]

    path = os.path.join(run_dir(), "noise_contrib.txt")
    contrib = noise_contributions(path, F1, F2)
    contrib.pop("total")
    for dev, d in sorted(contrib.items(), key=lambda kv: -kv[1]):
        if d * 1e12 >= 0.05:
            out.append(("nc_" + dev.replace("xdut.", "").replace(".", "_") + "_pa", d * 1e12))
    return out


if __name__ == "__main__":
    run(compute)
