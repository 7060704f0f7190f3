"""Measurements on ngspice `wrdata` files, shared by the post modules of the benches.

Every file is written by ngspice `wrdata` with `set wr_singlescale`, `set wr_vecnames`
and `option numdgt=7`: a line of column names, then rows of numbers; the first column
is the scale (frequency or time), complex quantities are two columns NAME_re, NAME_im.
A figure that cannot be computed raises MeasError; `run` turns it into a one-line
error on stderr and a non-zero exit, with no figure printed.
"""
import argparse
import math
import os
import sys
import tomllib
from contextlib import contextmanager

import numpy as np

HALF_POWER = 1 / math.sqrt(2)  # -3.01 dB: the corner is the half-power point


class MeasError(Exception):
    """A figure cannot be computed; the message names the file and the fault."""


@contextmanager
def about(*files):
    """Prefix a MeasError raised inside the block with the file names it concerns."""
    try:
        yield
    except MeasError as err:
        raise MeasError(f"{', '.join(files)}: {err}") from None


class Args(argparse.ArgumentParser):
    """Argument parser whose errors are one-line MeasErrors."""

    def error(self, message):
        raise MeasError(f"arguments: {message}")


def run_dir():
    """The run folder, from the environment variable SIGNOFF_DIR."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasError("SIGNOFF_DIR is not set")
    if not os.path.isdir(path):
        raise MeasError(f"SIGNOFF_DIR={path}: not a directory")
    return path


def run(compute):
    """Post-module entry: compute(argv) returns [(name, value)], printed `name = value`.

    Nothing is printed unless every figure was computed and is finite."""
    prog = os.path.splitext(os.path.basename(sys.argv[0]))[0]
    try:
        figures = compute(sys.argv[1:])
        for name, value in figures:
            if not np.isfinite(value):
                raise MeasError(f"figure {name} is not finite ({value})")
    except MeasError as err:
        sys.exit(f"meas.{prog}: error: {err}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")


# ---- reading ------------------------------------------------------------------

def post_option(config, bench, option):
    """The value of OPTION in bench BENCH's post command of a signoff configuration,
    so that a plot or a record keeps to that bench's own timing."""
    try:
        with open(config, "rb") as fh:
            posts = {b["name"]: b.get("post", "") for b in tomllib.load(fh).get("bench", [])}
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise MeasError(f"{config}: cannot read ({err})") from None
    words = posts.get(bench, "").split()
    if option not in words[:-1]:
        raise MeasError(f"{config}: bench {bench} has no post option {option}")
    return words[words.index(option) + 1]


def read(path, columns):
    """Read a wrdata file; return {name: float array} for the named columns.

    The first line holds the column names; every row must have one number per name,
    all finite, and there must be at least two rows."""
    try:
        with open(path) as fh:
            lines = [(n, ln.split()) for n, ln in enumerate(fh, start=1) if ln.strip()]
    except OSError as err:
        raise MeasError(f"{path}: cannot read ({err.strerror})") from None
    if not lines:
        raise MeasError(f"{path}: empty file")
    names, rows = lines[0][1], lines[1:]
    for name in columns:
        if names.count(name) != 1:
            what = "missing" if name not in names else "repeated"
            raise MeasError(f"{path}: column '{name}' {what} (header: {' '.join(names)})")
    if len(rows) < 2:
        raise MeasError(f"{path}: {len(rows)} data row(s), need at least 2")
    data = np.empty((len(rows), len(names)))
    for k, (n, row) in enumerate(rows):
        if len(row) != len(names):
            raise MeasError(f"{path}: line {n} has {len(row)} cells, header has {len(names)}")
        try:
            data[k] = [float(cell) for cell in row]
        except ValueError:
            raise MeasError(f"{path}: line {n} has a non-numeric cell: {' '.join(row)}") from None
        if not np.all(np.isfinite(data[k])):
            raise MeasError(f"{path}: line {n} has a NaN or infinite value: {' '.join(row)}")
    return {name: data[:, names.index(name)] for name in columns}


def read_complex(path, scale, names):
    """Read `scale` and complex columns NAME_re + j NAME_im; return (scale, [arrays])."""
    cols = read(path, [scale] + [f"{n}_{p}" for n in names for p in ("re", "im")])
    return cols[scale], [cols[f"{n}_re"] + 1j * cols[f"{n}_im"] for n in names]


# ---- frequency domain -----------------------------------------------------------

def spectrum(f, *ys):
    """Sort by frequency (files may run either way); frequencies must be positive and distinct."""
    f = np.asarray(f, float)
    order = np.argsort(f, kind="stable")
    f = f[order]
    if f[0] <= 0:
        raise MeasError(f"frequency {f[0]:g} Hz is not positive")
    if np.any(np.diff(f) <= 0):
        raise MeasError("repeated frequency")
    return (f,) + tuple(np.asarray(y)[order] for y in ys)


def wrap_deg(a):
    """Angle in degrees wrapped to (-180, 180]."""
    return a - 360 * np.ceil((a - 180) / 360)


def at(f, h, f0):
    """Complex h at f0: dB magnitude and unwrapped phase interpolated linearly in log f."""
    f, h = spectrum(f, h)
    if not f[0] <= f0 <= f[-1]:
        raise MeasError(f"{f0:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    if np.any(h == 0):
        raise MeasError("zero magnitude in the data")
    lf = np.log10(f)
    db = np.interp(math.log10(f0), lf, 20 * np.log10(np.abs(h)))
    ph = np.interp(math.log10(f0), lf, np.unwrap(np.angle(h)))
    return 10 ** (db / 20) * np.exp(1j * ph)


def phase_from_start(f, h, f0):
    """Phase of h at f0 in degrees, unwrapped upward from the lowest frequency, whose phase
    is taken in (-180, 180]."""
    f, h = spectrum(f, h)
    if not f[0] <= f0 <= f[-1]:
        raise MeasError(f"{f0:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    ph = np.degrees(np.unwrap(np.angle(h)))
    ph += wrap_deg(ph[0]) - ph[0]
    return float(np.interp(math.log10(f0), np.log10(f), ph))


def db_at(f, h, f0):
    """20 log10 |h| at f0, interpolated in log f."""
    return 20 * math.log10(abs(at(f, h, f0)))


def corner(f, h, fref, side):
    """-3 dB corner of |h| relative to its value at fref (interpolated in log f).

    side="high": the lowest frequency above fref where |h| falls to |h(fref)|/sqrt(2);
    side="low": the highest frequency below fref where it does. Between samples the
    crossing is interpolated linearly in dB against log f. No such crossing: MeasError."""
    if side not in ("high", "low"):
        raise ValueError(f"side must be 'high' or 'low', not {side!r}")
    f, h = spectrum(f, h)
    ref = db_at(f, h, fref)
    level = ref + 20 * math.log10(HALF_POWER)
    away = f > fref if side == "high" else f < fref
    fs, hs = (f[away], h[away]) if side == "high" else (f[away][::-1], h[away][::-1])
    fs = np.concatenate(([fref], fs))  # walk away from fref, starting at fref itself
    ds = np.concatenate(([ref], 20 * np.log10(np.abs(hs))))
    below = np.nonzero(ds <= level)[0]
    if len(below) == 0:
        raise MeasError(f"no -3 dB point {'above' if side == 'high' else 'below'} {fref:g} Hz")
    k = below[0]
    x = (level - ds[k - 1]) / (ds[k] - ds[k - 1])
    return 10 ** (math.log10(fs[k - 1]) + x * (math.log10(fs[k]) - math.log10(fs[k - 1])))


def rms_density(f, d, f1, f2):
    """RMS of a noise density d over [f1, f2]: sqrt( integral of d^2 df / (f2 - f1) ).

    d is interpolated linearly in log-log between samples (a power law on each interval),
    and each interval is integrated exactly; the data must cover [f1, f2] and d > 0."""
    f, d = spectrum(f, d)
    if f[0] > f1 or f[-1] < f2:
        raise MeasError(f"data ({f[0]:g} to {f[-1]:g} Hz) do not cover {f1:g} to {f2:g} Hz")
    if np.any(d <= 0):
        raise MeasError("noise density is not positive")
    lf, ls = np.log(f), np.log(d ** 2)
    fe = np.concatenate(([f1], f[(f > f1) & (f < f2)], [f2]))
    se = np.exp(np.interp(np.log(fe), lf, ls))
    a, b, sa, sb = fe[:-1], fe[1:], se[:-1], se[1:]
    k = np.log(sb / sa) / np.log(b / a)  # d^2 ~ f^k on the interval
    with np.errstate(divide="ignore", invalid="ignore"):
        power = np.where(np.abs(k + 1) < 1e-9, sa * a * np.log(b / a),
                         sa * a / (k + 1) * ((b / a) ** (k + 1) - 1))
    return math.sqrt(power.sum() / (f2 - f1))


# ---- loop gain ------------------------------------------------------------------------

def tian(vf, vr, ip):
    """Loop gain T (return ratio, closed loop ~ 1/(1+T)) from Middlebrook's double injection.

    Probe: Vprb FWD RET ac va, Iprb 0 FWD ac ia. The loop runs from RET (the side that
    feeds the loop) around to FWD (the side its output drives). vf, vr: v(FWD), v(RET) of
    the voltage run (va = 1 V, ia = 0); ip: i(Vprb), FWD to RET, of the current run
    (va = 0, ia = 1 A). With Tv = -vf/vr and Ti = (1 - ip)/ip (current into the RET side
    over current into the FWD side), T = (Tv Ti - 1)/(Tv + Ti + 2), which with vf - vr = 1
    reduces to
        T = (ip - vf) / (vr - ip).
    For the network seen from the break, with node admittances Y (x = RET, y = FWD),
    this is T = (Yyx - Yxy)/(Yxx + Yyy + 2 Yxy): the return ratio of the non-reciprocal
    part, exact whatever the loading on either side and whatever flows backwards
    through the network (Yxy != 0)."""
    return (ip - vf) / (vr - ip)


def read_loop(v_path, i_path, extra=()):
    """Read a voltage/current-injection pair; return (f ascending, T, {name: array}) with
    the voltage run's vf, vr, ip and the extra complex columns it carries.

    Checks that the voltage run has v(FWD) - v(RET) = 1 and the current run v(FWD) = v(RET)
    on the same frequencies, so that swapped or foreign files are refused."""
    names = ["vf", "vr", "ip", *extra]
    fv, cols = read_complex(v_path, "frequency", names)
    vrun = dict(zip(names, cols))
    fi, (vf_i, vr_i, ip) = read_complex(i_path, "frequency", ["vf", "vr", "ip"])
    if len(fv) != len(fi) or not np.allclose(fv, fi, rtol=1e-6, atol=0):
        raise MeasError(f"{v_path}, {i_path}: the two runs have different frequencies")

    def near(a, b):
        return np.all(np.abs(a - b) <= 1e-4 * np.maximum(1, np.maximum(np.abs(a), np.abs(b))))
    if not near(vrun["vf"] - vrun["vr"], 1):
        raise MeasError(f"{v_path}: not a voltage-injection run (vf - vr != 1)")
    if not near(vf_i, vr_i):
        raise MeasError(f"{i_path}: not a current-injection run (vf != vr)")
    with about(v_path, i_path):
        f, t, *cols = spectrum(fv, tian(vrun["vf"], vrun["vr"], ip), *cols)
        if not np.all(np.isfinite(t)):
            raise MeasError("loop gain is infinite (vr = ip)")
    return f, t, dict(zip(names, cols))


def crossings(f, t):
    """Every unity crossing of |T|, scanning up from the lowest frequency.

    Returns [(frequency, PM)]. The phase is unwrapped from the sample where |T| is
    largest, whose angle is taken in (-180, 180]. Where |T| falls through 1 with rising
    frequency, PM = 180 + phase; where it rises through 1 (the low crossing of a
    band-pass loop), PM = 180 - phase. A loop whose phase has run past -180 deg at its
    upper crossing (or past +180 deg at its lower one) reads a negative margin.
    A reading above 180 deg means that the phase passed +-180 deg while |T| > 1 on
    the way from the reference (a resonance of T whose phase rises through it, as
    right-half-plane poles of the broken loop give): there the margin is the phase
    distance from T to -1, 180 - |phase wrapped|.
    Between samples, dB |T| and the phase are interpolated linearly in log f."""
    f, t = spectrum(f, t)
    db, lf = 20 * np.log10(np.abs(t)), np.log10(f)
    k0 = int(np.argmax(db))
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph = ph - ph[k0] + wrap_deg(np.degrees(np.angle(t[k0])))
    above = db > 0
    out = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        x = db[k] / (db[k] - db[k + 1])
        fc = 10 ** (lf[k] + x * (lf[k + 1] - lf[k]))
        phc = ph[k] + x * (ph[k + 1] - ph[k])
        pm = 180 + phc if above[k] else 180 - phc
        out.append((fc, pm if pm <= 180 else 180 - abs(wrap_deg(phc))))
    return out


def need_crossings(f, t):
    """crossings(), but a loop whose |T| never reaches 1 is an error."""
    cross = crossings(f, t)
    if not cross:
        raise MeasError(f"|T| never crosses 1 (max {20 * np.log10(np.abs(t).max()):.1f} dB)")
    return cross


# ---- time domain ------------------------------------------------------------------

def waveform(t, y):
    """Sort by time; return (t, y)."""
    order = np.argsort(t, kind="stable")
    return np.asarray(t)[order], np.asarray(y)[order]


def mean_over(t, y, t1, t2):
    """Time average of y over [t1, t2): integral of the linearly interpolated waveform
    over (t2 - t1), so uneven time steps weigh by their length."""
    te, ye = window(t, y, t1, t2)
    return float(np.sum((ye[1:] + ye[:-1]) / 2 * np.diff(te)) / (t2 - t1))


def pulse_step(t, y, t0, width):
    """Step of a pulse starting at t0 lasting width: top - base, with
    base = mean of y over [t0 - width, t0) and top = mean over [t0 + 0.7 width, t0 + width)."""
    base = mean_over(t, y, t0 - width, t0)
    top = mean_over(t, y, t0 + 0.7 * width, t0 + width)
    if top == base:
        raise MeasError(f"no step at t0 = {t0:g} s")
    return top - base


def zt_dbohm(step, amp):
    """20 log10(|step| / amp): transimpedance of a current pulse of height amp > 0."""
    if not amp > 0:
        raise MeasError(f"pulse amplitude {amp:g} is not positive")
    return 20 * math.log10(abs(step) / amp)


def interp_at(t, y, tq):
    """y linearly interpolated at the times tq, which must lie inside the data."""
    t, y = waveform(t, y)
    tq = np.asarray(tq, float)
    if np.any(tq < t[0]) or np.any(tq > t[-1]):
        raise MeasError(f"time {tq.min():g} to {tq.max():g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    return np.interp(tq, t, y)


def window(t, y, t1, t2):
    """The linearly interpolated waveform on [t1, t2]: its samples inside and both ends."""
    t, y = waveform(t, y)
    if not t2 > t1:
        raise MeasError(f"empty window {t1:g} to {t2:g} s")
    if t1 < t[0] or t2 > t[-1]:
        raise MeasError(f"window {t1:g} to {t2:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > t1) & (t < t2)
    te = np.concatenate(([t1], t[inside], [t2]))
    return te, np.interp(te, t, y)


def least(t, y, t1, t2):
    """Least value of y over [t1, t2] (the extremes of a linear interpolant are samples)."""
    return float(window(t, y, t1, t2)[1].min())


def peak_to_peak(t, y, t1, t2):
    """max - min of y over [t1, t2]."""
    _, ye = window(t, y, t1, t2)
    return float(ye.max() - ye.min())


def trend(t, y, t1, t2, points=401):
    """Least-squares line through the linearly interpolated waveform over [t1, t2]
    (sampled on an even grid, so uneven time steps do not weigh); returns a function
    of time."""
    window(t, y, t1, t2)  # checks the window
    tg = np.linspace(t1, t2, points)
    slope, icept = np.polyfit(tg - t1, interp_at(t, y, tg), 1)
    return lambda tq: icept + slope * (np.asarray(tq, float) - t1)


def pulse_step_sloped(t, y, t0, width):
    """Step of a pulse starting at t0 lasting width, on a baseline that moves: the
    baseline is the line fitted over [t0 - 2 width, t0) and carried on under the pulse;
    the step is the mean of y over [t0 + 0.7 width, t0 + width) less that line there.
    A baseline that is flat gives pulse_step()'s answer."""
    base = trend(t, y, t0 - 2 * width, t0)
    top = mean_over(t, y, t0 + 0.7 * width, t0 + width)
    return top - float(base(t0 + 0.85 * width))


def zt_signed_dbohm(step, amp, sign):
    """Transimpedance of a pulse of height amp > 0 whose output should move in the
    direction sign (+1 or -1): 20 log10(sign * step / amp). A step of less than
    amp x 1 Ohm in that direction (none, or the wrong way) reads 0 dBOhm, so that it
    fails a lower limit and is never mistaken for a good pulse."""
    if sign not in (1, -1):
        raise MeasError(f"sign must be +1 or -1, not {sign}")
    if not amp > 0:
        raise MeasError(f"pulse amplitude {amp:g} is not positive")
    return 20 * math.log10(max(sign * step / amp, 1.0))


def pulse_times(first, period, count):
    """A pattern of pulses [(amplitude, start)] repeated count times, period apart,
    in order of time."""
    if not count >= 1:
        raise MeasError(f"count {count} is not positive")
    if not period > 0:
        raise MeasError(f"period {period:g} is not positive")
    return sorted(((a, t0 + k * period) for k in range(count) for a, t0 in first),
                  key=lambda p: p[1])


def parse_pulses(text):
    """Parse A1@T1,A2@T2,... into [(amplitude, start)]."""
    out = []
    for item in text.split(","):
        amp, sep, t0 = item.partition("@")
        try:
            if not sep:
                raise ValueError
            out.append((float(amp), float(t0)))
        except ValueError:
            raise MeasError(f"--pulses '{text}' is not A1@T1,A2@T2,...") from None
    return out


def periodic_error(t, y, tref, yref, t_template, period, t1, t2):
    """Distance of y over [t1, t2] from a periodic reference: the reference's waveform
    over one period [t_template, t_template + period), repeated with that phase.
    Returns (te, |y - reference|) at the samples of y in the window and at its ends."""
    tref, yref = waveform(tref, yref)
    if t_template < tref[0] or t_template + period > tref[-1]:
        raise MeasError(f"reference period {t_template:g} to {t_template + period:g} s is outside "
                        f"the reference data ({tref[0]:g} to {tref[-1]:g} s)")
    te, ye = window(t, y, t1, t2)
    phase = np.mod(te - t_template, period)
    return te, np.abs(ye - np.interp(t_template + phase, tref, yref))


def stays_within(te, err, tol):
    """The time after which err stays at or below tol: te[0] if it always does, te[-1]
    if it is above tol at the end, else the last crossing down through tol
    (interpolated between samples)."""
    out = np.nonzero(err > tol)[0]
    if len(out) == 0:
        return float(te[0])
    j = out[-1]
    if j == len(te) - 1:
        return float(te[-1])
    x = (err[j] - tol) / (err[j] - err[j + 1])
    return float(te[j] + x * (te[j + 1] - te[j]))


def read_figures(path, names):
    """Read `name = number` lines (as a deck's echo writes them); return {name: value}
    for the names asked for, each present once and finite."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh if ln.strip()]
    except OSError as err:
        raise MeasError(f"{path}: cannot read ({err.strerror})") from None
    if not lines:
        raise MeasError(f"{path}: empty file")
    found = {}
    for line in lines:
        name, sep, value = (x.strip() for x in line.partition("="))
        try:
            if not sep or not name:
                raise ValueError
            v = float(value)
        except ValueError:
            raise MeasError(f"{path}: not `name = number`: {line!r}") from None
        if not math.isfinite(v):
            raise MeasError(f"{path}: {name} is not finite")
        if name in found:
            raise MeasError(f"{path}: {name} repeated")
        found[name] = v
    for name in names:
        if name not in found:
            raise MeasError(f"{path}: no {name}")
    return {name: found[name] for name in names}


def settling(t, y, tjudge):
    """Settling error: the final value is the last sample; returns (final,
    max |y - final| / |final| * 100 over t >= tjudge), y taken at tjudge by interpolation."""
    t, y = waveform(t, y)
    final = y[-1]
    if final == 0:
        raise MeasError("final value is zero")
    if not t[0] <= tjudge < t[-1]:
        raise MeasError(f"judging time {tjudge:g} s is outside the data ({t[0]:g} to {t[-1]:g} s)")
    ys = np.concatenate(([np.interp(tjudge, t, y)], y[t > tjudge]))
    return final, float(np.max(np.abs(ys - final)) / abs(final) * 100)


# ---- noise contributions --------------------------------------------------------

def noise_contributions(path, f1, f2):
    """Per-device input-referred noise from ngspice's integrated-noise listing.

    `path` holds `print all` of the integrated-noise plot of a `.noise ... 1` run over
    f1..f2: lines `inoise_total.m.<instance path>.<model> = A` for each MOS and
    `inoise_total_r.<instance path>.x0.<part> = A` for each part of a kit resistor
    (its own `_thermal`/`_1overf` lines are sums already counted). Returns
    {device path: RMS density over f1..f2 in A/rtHz}, the parts of one resistor added
    in power, plus the listed total under the key "total"."""
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as err:
        raise MeasError(f"{path}: cannot read ({err.strerror})") from None
    power, total = {}, None
    for line in lines:
        if " = " not in line:
            continue
        name, value = (x.strip() for x in line.split(" = ", 1))
        try:
            v = float(value)
        except ValueError:
            raise MeasError(f"{path}: not a number: {line!r}") from None
        parts = name.split(".")
        if name == "inoise_total":
            total = v
        elif parts[0] == "inoise_total" and len(parts) >= 3 and parts[1] == "m" \
                and not parts[-1].startswith(("1overf", "id", "ig", "rb", "rd", "rg", "rs")):
            power[".".join(parts[2:-1])] = power.get(".".join(parts[2:-1]), 0) + v * v
        elif parts[0] == "inoise_total_r" and len(parts) >= 3 and parts[-2] == "x0" \
                and parts[-1] in ("rbody", "rhead"):
            key = ".".join(parts[1:-2])
            power[key] = power.get(key, 0) + v * v
    if total is None:
        raise MeasError(f"{path}: no inoise_total line")
    if not power:
        raise MeasError(f"{path}: no device contributions listed")
    scale = 1 / math.sqrt(f2 - f1)
    out = {k: math.sqrt(p) * scale for k, p in power.items()}
    out["total"] = total * scale
    return out
