"""Datasheet curves from the typical-corner runs of a signoff run.

Reads the bench outputs in RUNROOT/<bench>/tt/ (written by ngspice wrdata) and
writes small PNGs into doc/: transimpedance vs frequency (at 100 kOhm and at each
gain setting), input noise density,
the noise at out over the whole band, the pulse, the pulse train and the pulses
under 120 Hz flicker.
Usage: python3 tools/plots.py [RUNROOT [FIGURE ...]].

RUNROOT is the spec folder of a run (build/signoff/tia/spec after `signoff run`,
the default) or the folder above it (build/signoff/tia, or the --out folder of
`signoff sim`). FIGURE names the plots to make (zt, zt_gain, noise, noise_out,
pulse, train, flicker); all of them by default. A missing run folder or file is an error."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from meas import lib  # noqa: E402
from meas.flicker import span  # noqa: E402

CONFIG = "signoff/tia.toml"
OUT = "doc"


def spec_root(path, benches):
    """The folder holding <bench>/tt: PATH itself, or PATH/spec as a run leaves it."""
    here = [b for b in benches if os.path.isdir(os.path.join(path, b))]
    below = [b for b in benches if os.path.isdir(os.path.join(path, "spec", b))]
    if here and below:
        sys.exit(f"plots: both {path} and {path}/spec hold bench folders: name one of them")
    root = os.path.join(path, "spec") if below else path
    print(f"plots: runs from {root}")
    return root


def run(root, bench):
    path = os.path.join(root, bench, "tt")
    if not os.path.isdir(path):
        sys.exit(f"plots: no run folder {path}: run `signoff run {CONFIG}` first")
    return path


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(fig)
    print(f"plots: wrote {OUT}/{name}")


def plot_zt(root):
    c = lib.read(os.path.join(run(root, "ac"), "ac.txt"), ["frequency", "zt_re", "zt_im"])
    zt = np.abs(c["zt_re"] + 1j * c["zt_im"])
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.semilogx(c["frequency"], 20 * np.log10(zt))
    ax.set(xlabel="frequency (Hz)", ylabel="|Zt| (dBOhm)", ylim=(60, 110),
           title="Zt, tt, extracted core (bench ac)")
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "zt.png")


def plot_zt_gain(root):
    fig, ax = plt.subplots(figsize=(5, 3))
    for setting in (500, 200, 100, 50, 25):
        c = lib.read(os.path.join(run(root, "ac_gain"), f"ac_{setting}k.txt"), ["frequency", "zt_re", "zt_im"])
        ax.semilogx(c["frequency"], 20 * np.log10(np.abs(c["zt_re"] + 1j * c["zt_im"])), label=f"{setting} kOhm")
    ax.set(xlabel="frequency (Hz)", ylabel="|Zt| (dBOhm)", ylim=(60, 120),
           title="Zt at each gain setting, tt, extracted core (bench ac_gain)")
    ax.title.set_fontsize(9)
    ax.legend(fontsize=7, loc="lower center")
    ax.grid(True, which="both", alpha=0.3)
    save(fig, "zt_gain.png")


def plot_noise(root):
    fig, ax = plt.subplots(figsize=(5, 3))
    for file, label in (("noise.txt", "0 uA"), ("noise_amb.txt", "10 uA ambient")):
        n = lib.read(os.path.join(run(root, "noise"), file), ["frequency", "inoise_spectrum"])
        ax.loglog(n["frequency"], n["inoise_spectrum"] * 1e12, label=label)
    ax.set(xlabel="frequency (Hz)", ylabel="input noise (pA/rtHz)",
           title="input noise, tt, extracted core (bench noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    save(fig, "noise.png")


def plot_noise_out(root):
    n = lib.read(os.path.join(run(root, "noise"), "noise_wb.txt"), ["frequency", "onoise_spectrum"])
    f, d = lib.spectrum(n["frequency"], n["onoise_spectrum"])
    power = np.concatenate(([0], np.cumsum((d[1:] ** 2 + d[:-1] ** 2) / 2 * np.diff(f))))
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.loglog(f, d * 1e9, label="density (nV/rtHz)")
    ax.loglog(f, np.sqrt(power) * 1e6, label="RMS from 1 kHz (uV)")
    ax.set(xlabel="frequency (Hz)", title="noise at out, tt, extracted core (bench noise)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    save(fig, "noise_out.png")


def plot_out(root, bench, title):
    w = lib.read(os.path.join(run(root, bench), f"{bench}.txt"), ["time", "vout"])
    fig, ax = plt.subplots(figsize=(5, 3))
    ax.plot(w["time"] * 1e6, w["vout"])
    ax.set(xlabel="time (us)", ylabel="out (V)", title=f"{title}, tt, extracted core ({bench})")
    ax.grid(True, alpha=0.3)
    save(fig, f"{bench}.png")


def plot_flicker(root):
    # the bench does not write the photocurrent; d1 shows what the servo holds
    w = lib.read(os.path.join(run(root, "flicker"), "flicker.txt"), ["time", "vout", "d1"])
    t1, t2 = span(lib.post_option(CONFIG, "flicker", "--window"))
    inside = (w["time"] >= t1) & (w["time"] <= t2)
    if np.count_nonzero(inside) < 2:
        sys.exit(f"plots: flicker.txt has no points in the window {t1:g} to {t2:g} s")
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4))
    top.plot(w["time"][inside] * 1e3, w["vout"][inside], lw=0.6)
    top.set(ylabel="out (V)",
            title="pulses on 10 uA, 1 uA of 120 Hz flicker,\ntt, extracted core (flicker)")
    bottom.plot(w["time"][inside] * 1e3, w["d1"][inside], lw=0.6, color="C1")
    bottom.set(xlabel="time (ms)", ylabel="d1 (V)")
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    save(fig, "flicker.png")


FIGURES = {
    "zt": (plot_zt, "ac"),
    "zt_gain": (plot_zt_gain, "ac_gain"),
    "noise": (plot_noise, "noise"),
    "noise_out": (plot_noise_out, "noise"),
    "pulse": (lambda root: plot_out(root, "pulse", "0.5 uA pulse"), "pulse"),
    "train": (lambda root: plot_out(root, "train", "train on 10 uA"), "train"),
    "flicker": (plot_flicker, "flicker"),
}


def main(argv):
    path = argv[0] if argv else "build/signoff/tia/spec"
    names = argv[1:] or list(FIGURES)
    unknown = [n for n in names if n not in FIGURES]
    if unknown:
        sys.exit(f"plots: unknown figure {', '.join(unknown)} (one of {', '.join(FIGURES)})")
    root = spec_root(path, [FIGURES[n][1] for n in names])
    try:
        for name in names:
            FIGURES[name][0](root)
    except lib.MeasError as err:
        sys.exit(f"plots: {err}")


if __name__ == "__main__":
    main(sys.argv[1:])
