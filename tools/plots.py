"""Datasheet curves from the typical-corner runs of the last `signoff run`.

Reads the bench outputs in build/signoff/tia/spec/<bench>/tt/ (written by ngspice
wrdata) and writes small PNGs into doc/: transimpedance vs frequency, input noise
density, the noise at out over the whole band, the pulse and the pulse train. Usage: python3 tools/plots.py [RUNROOT]."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import lib  # noqa: E402

ROOT = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tia/spec"
OUT = "doc"


def run(bench):
    path = os.path.join(ROOT, bench, "tt")
    if not os.path.isdir(path):
        sys.exit(f"plots: no run folder {path}: run `signoff run signoff/tia.toml` first")
    return path


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(fig)


def main():
    c = lib.read(os.path.join(run("ac"), "ac.txt"), ["frequency", "zt_re", "zt_im"])
    zt = np.abs(c["zt_re"] + 1j * c["zt_im"])
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.semilogx(c["frequency"], 20 * np.log10(zt))
    ax.set(xlabel="frequency (Hz)", ylabel="|Zt| (dBOhm)", ylim=(60, 110),
           title="Zt, tt, extracted core (bench ac)")
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "zt.png")

    fig, ax = plt.subplots(figsize=(5, 3))
    for file, label in (("noise.txt", "0 uA"), ("noise_amb.txt", "10 uA ambient")):
        n = lib.read(os.path.join(run("noise"), file), ["frequency", "inoise_spectrum"])
        ax.loglog(n["frequency"], n["inoise_spectrum"] * 1e12, label=label)
    ax.set(xlabel="frequency (Hz)", ylabel="input noise (pA/rtHz)",
           title="input noise, tt, extracted core (bench noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    save(fig, "noise.png")

    n = lib.read(os.path.join(run("noise"), "noise_wb.txt"), ["frequency", "onoise_spectrum"])
    f, d = lib.spectrum(n["frequency"], n["onoise_spectrum"])
    power = np.concatenate(([0], np.cumsum((d[1:] ** 2 + d[:-1] ** 2) / 2 * np.diff(f))))
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.loglog(f, d * 1e9, label="density (nV/rtHz)")
    ax.loglog(f, np.sqrt(power) * 1e6, label="RMS from 1 kHz (uV)")
    ax.set(xlabel="frequency (Hz)", title="noise at out, tt, extracted core (bench noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    save(fig, "noise_out.png")

    for bench, file, title in (("pulse", "pulse.txt", "0.5 uA pulse"),
                               ("train", "train.txt", "train on 10 uA")):
        w = lib.read(os.path.join(run(bench), file), ["time", "vout"])
        fig, ax = plt.subplots(figsize=(5, 3))
        ax.plot(w["time"] * 1e6, w["vout"])
        ax.set(xlabel="time (us)", ylabel="out (V)", title=f"{title}, tt, extracted core ({bench})")
        ax.grid(True, alpha=0.3)
        save(fig, f"{bench}.png")


if __name__ == "__main__":
    main()
