"""noise bench: input-referred current noise from noise.txt (zero ambient) and
noise_amb.txt (10 uA ambient), columns frequency, inoise_spectrum (A/rtHz).

Prints in_rms_pa and in_rms_amb_pa: the RMS density over 100 kHz to 10 MHz, pA/rtHz.
With noise_contrib.txt (ngspice's integrated-noise listing of the zero-ambient run over
the same band) it also prints the largest contributors, nc_<instance>_pa, in descending
order (F11), down to 0.05 pA/rtHz."""
import os

from meas.lib import about, noise_contributions, read, rms_density, run, run_dir

F1, F2 = 100e3, 10e6


def compute(argv):
    out = []
    for name, file in (("in_rms_pa", "noise.txt"), ("in_rms_amb_pa", "noise_amb.txt")):
        path = os.path.join(run_dir(), file)
        cols = read(path, ["frequency", "inoise_spectrum"])
        with about(path):
            out.append((name, rms_density(cols["frequency"], cols["inoise_spectrum"], F1, F2) * 1e12))
    path = os.path.join(run_dir(), "noise_contrib.txt")
    contrib = noise_contributions(path, F1, F2)
    contrib.pop("total")
    for dev, d in sorted(contrib.items(), key=lambda kv: -kv[1]):
        if d * 1e12 >= 0.05:
            out.append(("nc_" + dev.replace("xdut.", "").replace(".", "_") + "_pa", d * 1e12))
    return out


if __name__ == "__main__":
    run(compute)
