"""Tests of the measurement package meas/: the library against circuits with known
answers (ngspice decks in tests/cases/ and synthetic records), and every post module
end to end, including its refusal of missing, empty, garbled and incomplete files."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import lib  # noqa: E402

CASES = ROOT / "tests" / "cases"
K_B, T_27C = 1.380649e-23, 300.15


# ---- helpers -------------------------------------------------------------------------

def ngspice(deck, where):
    """Run a deck of tests/cases in batch mode inside `where` (it writes its files there).
    A missing ngspice fails the test (FileNotFoundError), it does not skip it."""
    out = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=where,
                         capture_output=True, text=True, timeout=300)
    assert out.returncode == 0, out.stdout + out.stderr
    return where


def write_contrib(path, f1=1e5, f2=1e7):
    """An integrated-noise listing as ngspice's `print all` writes it, over f1..f2:
    a MOS at 0.5 pA/rtHz (its own sub-lines included), a kit resistor whose body and
    head parts are 0.3 and 0.4 pA/rtHz (0.5 together), and the total."""
    bw = math.sqrt(f2 - f1)
    lines = [f"inoise_total = {1.0e-12 * bw:.7e}",
             f"inoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8 = {0.5e-12 * bw:.7e}",
             f"inoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.id = {0.45e-12 * bw:.7e}",
             f"inoise_total.m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf = {0.2e-12 * bw:.7e}",
             f"inoise_total_r.xdut.xcore.xr2.x0.rbody = {0.3e-12 * bw:.7e}",
             f"inoise_total_r.xdut.xcore.xr2.x0.rbody_thermal = {0.3e-12 * bw:.7e}",
             f"inoise_total_r.xdut.xcore.xr2.x0.rhead = {0.4e-12 * bw:.7e}",
             f"onoise_total = {1e-6:.7e}"]
    path.write_text("\n".join(lines) + "\n")


def post(module, sdir, *args):
    """Run `python3 -m meas.<module>` from the project root with SIGNOFF_DIR=sdir."""
    env = dict(os.environ, SIGNOFF_DIR=str(sdir), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", f"meas.{module}", *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


def spoil(path, fault, case):
    """Remove an input file or replace it with a bad case of its format."""
    if fault == "missing":
        path.unlink()
    else:
        shutil.copy(CASES / ("empty.txt" if fault == "empty" else f"{fault}_{case}.txt"), path)


def figures(out):
    """Parse a successful post run: every stdout line must be `name = number`."""
    assert out.returncode == 0, out.stderr
    assert out.stderr == ""
    figs = {}
    for line in out.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (-?\d+(\.\d+)?(e[+-]\d+)?)", line)
        assert m, f"not `name = number`: {line!r}"
        figs[m[1]] = float(m[2])
    return figs


def write(path, names, *cols):
    """Write a file the way ngspice wrdata does (names line, then rows)."""
    with open(path, "w") as fh:
        fh.write(" " + "".join(f"{n:<14} " for n in names) + "\n")
        for row in zip(*cols):
            fh.write(" " + "".join(f"{x: .7e} " for x in row) + "\n")


def close_db(a, b):
    """|a| / |b| in dB and angle(a / b) in degrees."""
    return 20 * np.log10(np.abs(a / b)), np.degrees(np.angle(a / b))


# ---- the circuits of tests/cases/loops.cir, in closed form ---------------------------

def tia_beta(f):
    s = 2j * np.pi * f
    return s * 15.9e3 * 10e-9 / (1 + s * 15.9e3 * 10e-9)


def tia_a1(f):
    return -1e-3 * 10e3 / (1 + 2j * np.pi * f * 10e3 * 1.59e-12)


def tia_t(f, gm2):
    """Return ratio of G2 in subckt tialoop: T = -A1 beta gm2 / Ym (Rb does not enter)."""
    s = 2j * np.pi * f
    ym = 1 / 10e3 + s * 159e-12 + 1 / (15.9e3 + 1 / (s * 10e-9))
    return -tia_a1(f) * tia_beta(f) * gm2 / ym


def servo_t(f, gm, pol=1):
    """Return ratio of G1 in subckt servoloop: T = pol gm / Ym / (1 + s R2 C2)."""
    s = 2j * np.pi * f
    ym = 1 / 1e9 + s * 1e-9 + 1 / (100e3 + 1 / (s * 100e-12))
    return pol * gm / ym / (1 + s * 100e3 * 100e-12)


TIA_GM2 = {0: 1e-3, 10: 0.3e-3}
SERVO_GM = {0: 2e-6, 1: 3e-6, 10: 10e-6, 20: 30e-6}


def exact_crossings(t_of_f):
    """Unity crossings of a closed-form T, 1 Hz to 1 GHz: [(frequency, PM)] with
    PM = 180 + angle where |T| falls through 1 and 180 - angle where it rises (stable
    loops only: the angle is taken wrapped)."""
    lf = np.linspace(0, 9, 9001)
    g = np.log10(np.abs(t_of_f(10 ** lf)))
    out = []
    for k in np.nonzero(np.sign(g[1:]) != np.sign(g[:-1]))[0]:
        x = brentq(lambda u: np.log10(abs(t_of_f(10 ** u))), lf[k], lf[k + 1], xtol=1e-12)
        a = lib.wrap_deg(np.degrees(np.angle(t_of_f(10 ** x))))
        out.append((10 ** x, 180 + a if g[k] > 0 else 180 - a))
    return out


@pytest.fixture(scope="session")
def loops(tmp_path_factory):
    """Voltage and current runs of every loop of loops.cir, named as the benches name them."""
    return ngspice("loops.cir", tmp_path_factory.mktemp("loops"))


@pytest.fixture(scope="session")
def rc(tmp_path_factory):
    return ngspice("rc.cir", tmp_path_factory.mktemp("rc"))


# ---- RC low-pass from ngspice ------------------------------------------------------------

R, C = 10e3, 1.59e-9


def test_rc_corner(rc):
    f, (h,) = lib.read_complex(rc / "rc_ac.txt", "frequency", ["h"])
    fc = lib.corner(f, h, 10.0, "high")
    assert fc == pytest.approx(1 / (2 * math.pi * R * C), rel=0.01)
    with pytest.raises(lib.MeasError, match="no -3 dB point below"):
        lib.corner(f, h, 1e3, "low")


def test_rc_thermal_noise(rc):
    n = lib.read(rc / "rc_noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    f = n["frequency"]
    density = math.sqrt(4 * K_B * T_27C * R)
    assert np.allclose(n["inoise_spectrum"], density, rtol=0.01)
    assert lib.rms_density(f, n["inoise_spectrum"], 100e3, 10e6) == pytest.approx(density, rel=0.01)
    # the output noise integrates to kT/C (its density falls as 1/f^2 above the corner)
    total = lib.rms_density(f, n["onoise_spectrum"], 1, 1e9) ** 2 * (1e9 - 1)
    assert total == pytest.approx(K_B * T_27C / C, rel=0.01)


# ---- corners of a band-pass, both orders ---------------------------------------------------

FL, FH, ZT0 = 2e3, 20e6, 1e5


def bandpass(f):
    s = 2j * np.pi * f
    return ZT0 * (s / (2 * np.pi * FL)) / ((1 + s / (2 * np.pi * FL)) * (1 + s / (2 * np.pi * FH)))


def bandpass_exact():
    """Exact -3 dB points relative to |H(1 MHz)|, and 20 log10 |H(1 MHz)|."""
    level = abs(bandpass(1e6)) / math.sqrt(2)
    g = lambda x: abs(bandpass(10 ** x)) - level
    return (10 ** brentq(g, 0, 6, xtol=1e-12), 10 ** brentq(g, 6, 9, xtol=1e-12),
            20 * math.log10(abs(bandpass(1e6))))


def test_bandpass_corners():
    """2 kHz high-pass and 20 MHz low-pass: the same corners from ascending and from
    descending data, each within 1 % of the exact one, low below and high above 1 MHz."""
    f = np.logspace(0, 9, 451)
    lo, hi, _ = bandpass_exact()
    found = []
    for ff in (f, f[::-1]):
        h = bandpass(ff)
        found.append((lib.corner(ff, h, 1e6, "low"), lib.corner(ff, h, 1e6, "high")))
    assert found[0] == pytest.approx(found[1], rel=1e-12)
    f_lo, f_hi = found[0]
    assert f_lo == pytest.approx(lo, rel=0.01) and f_lo == pytest.approx(FL, rel=0.01)
    assert f_hi == pytest.approx(hi, rel=0.01) and f_hi == pytest.approx(FH, rel=0.01)


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_ac_cli(tmp_path, order):
    f = np.logspace(0, 9, 451)
    if order == "descending":
        f = f[::-1]
    h = bandpass(f)
    write(tmp_path / "ac.txt", ["frequency", "zt_re", "zt_im"], f, h.real, h.imag)
    lo, hi, zt = bandpass_exact()
    figs = figures(post("ac", tmp_path))
    assert set(figs) == {"zt_1meg_dbohm", "f3db_high_mhz", "f3db_low_khz"}
    assert figs["zt_1meg_dbohm"] == pytest.approx(zt, abs=0.01)
    assert figs["f3db_high_mhz"] == pytest.approx(hi / 1e6, rel=0.01)
    assert figs["f3db_low_khz"] == pytest.approx(lo / 1e3, rel=0.01)


# ---- RMS noise density -------------------------------------------------------------------

def test_rms_density_is_an_integral():
    """A 1/f density (d^2 ~ 1/f^2), 5 samples a decade: exact in log-log, and far from
    the mean of the samples."""
    f = np.logspace(3, 8, 26)
    d = 1e-12 * 1e6 / f
    exact = 1e-12 * 1e6 * math.sqrt((1 / 1e5 - 1 / 1e7) / (1e7 - 1e5))
    assert lib.rms_density(f, d, 1e5, 1e7) == pytest.approx(exact, rel=1e-6)
    band = (f >= 1e5) & (f <= 1e7)
    assert abs(math.sqrt(np.mean(d[band] ** 2)) / exact - 1) > 0.5
    with pytest.raises(lib.MeasError, match="do not cover"):
        lib.rms_density(f, d, 1e2, 1e7)


# ---- whole-band output noise -------------------------------------------------------------

WB1, WB2, FP, D0, ZT_WB = 1e3, 1e9, 15e6, 100e-9, 1e5


def one_pole(f):
    """Output density D0 / sqrt(1 + (f/FP)^2) and the input density at a flat Zt of ZT_WB."""
    out = D0 / np.sqrt(1 + (f / FP) ** 2)
    return out, out / ZT_WB


def one_pole_rms():
    return D0 * math.sqrt(FP * (math.atan(WB2 / FP) - math.atan(WB1 / FP)))


def write_wb(path, f):
    write(path, ["frequency", "onoise_spectrum", "inoise_spectrum"], f, *one_pole(f))


def test_total_rms():
    """20 points a decade, as the bench sweeps: a flat 100 nV/rtHz over 1 kHz-1 GHz is
    3.162 mV, a one-pole roll-off at 15 MHz 0.483 mV, each within 0.5 %; a spectrum that
    stops short of the band is refused."""
    from meas.noise import total_rms
    f = np.logspace(3, 9, 121)
    assert total_rms(f, np.full_like(f, D0), WB1, WB2) == \
        pytest.approx(D0 * math.sqrt(WB2 - WB1), rel=1e-9)
    assert total_rms(f, one_pole(f)[0], WB1, WB2) == pytest.approx(one_pole_rms(), rel=0.005)
    assert total_rms(f[::-1], one_pole(f[::-1])[0], WB1, WB2) == \
        pytest.approx(one_pole_rms(), rel=0.005)
    with pytest.raises(lib.MeasError, match="do not cover"):
        total_rms(f[f <= 1e7], one_pole(f[f <= 1e7])[0], WB1, WB2)


def test_noise_cli(tmp_path):
    f = np.logspace(8, 2, 301)  # descending on purpose
    white = 1e-12 * np.sqrt(1 + (f / 1e6) ** 2)
    pink = 2e-12 * np.sqrt(1e6 / f)
    write(tmp_path / "noise.txt", ["frequency", "inoise_spectrum"], f, white)
    write(tmp_path / "noise_amb.txt", ["frequency", "inoise_spectrum"], f, pink)
    write_wb(tmp_path / "noise_wb.txt", np.logspace(9, 3, 121))
    write_contrib(tmp_path / "noise_contrib.txt")
    f1, f2 = 1e5, 1e7
    figs = figures(post("noise", tmp_path))
    assert figs["vout_rms_wb_mv"] == pytest.approx(one_pole_rms() * 1e3, rel=0.005)
    assert figs["in_rms_wb_na"] == pytest.approx(one_pole_rms() / ZT_WB * 1e9, rel=0.005)
    assert figs["nc_xcore_xm1_pa"] == pytest.approx(0.5, rel=1e-4)
    assert figs["nc_xcore_xr2_pa"] == pytest.approx(0.5, rel=1e-4)
    white_rms = 1e-12 * math.sqrt(1 + (f2 ** 3 - f1 ** 3) / 3e12 / (f2 - f1))
    pink_rms = 2e-12 * math.sqrt(1e6 * math.log(f2 / f1) / (f2 - f1))
    assert figs["in_rms_pa"] == pytest.approx(white_rms * 1e12, rel=0.005)
    assert figs["in_rms_amb_pa"] == pytest.approx(pink_rms * 1e12, rel=0.005)


# ---- loop gain by double injection ------------------------------------------------------

@pytest.mark.parametrize("op", [0, 10])
def test_tian_known_loop(loops, op):
    """Band-pass loop with loading on both sides and a resistor across the break:
    T within 0.5 dB and 2 deg of its closed form; the voltage injection alone is not."""
    f, t, v = lib.read_loop(loops / f"loop_{op}_v.txt", loops / f"loop_{op}_i.txt")
    for f0 in (3.0, 100.0, 1e4, 1e5, 1e6, 1e7, 1e8):
        ddb, dph = close_db(lib.at(f, t, f0), tia_t(f0, TIA_GM2[op]))
        assert abs(ddb) < 0.5 and abs(dph) < 2, (f0, ddb, dph)
    ddb, _ = close_db(-v["vf"] / v["vr"], tia_t(f, TIA_GM2[op]))
    assert np.max(np.abs(ddb)) > 3  # the test circuit does need the double injection


def test_two_crossings(loops):
    f, t, _ = lib.read_loop(loops / "loop_0_v.txt", loops / "loop_0_i.txt")
    found, exact = lib.crossings(f, t), exact_crossings(lambda x: tia_t(x, TIA_GM2[0]))
    assert len(exact) == 2 and len(found) == 2
    for (fc, pm), (fx, pmx) in zip(found, exact):
        assert fc == pytest.approx(fx, rel=0.01)
        assert pm == pytest.approx(pmx, abs=2)
    assert found[0][0] < 100 < 1e6 < found[1][0]


def test_pm_past_180_is_negative():
    """A three-pole loop whose phase has run past -180 deg at its crossing (-232.5 deg,
    unstable) reads a margin of -52.5 deg, not the wrapped 307.5."""
    f = np.logspace(0, 9, 451)
    t = 100 / (1 + 1j * f / 1e4) ** 3
    (fc, pm), = lib.crossings(f, t)
    x = math.sqrt(100 ** (2 / 3) - 1)
    assert fc == pytest.approx(1e4 * x, rel=0.01)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.5)


def test_low_crossing_margin():
    """Both crossings of a band-pass loop with single-pole skirts read 90 deg: the rising
    one (phase near +90) by 180 - phase, the falling one (phase near -90) by 180 + phase."""
    f = np.logspace(0, 9, 451)
    t = 100 * (1j * f / 1e3) / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e5)
    found = lib.crossings(f, t)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(10, rel=0.02)
    assert found[1][0] == pytest.approx(1e7, rel=0.02)
    assert found[0][1] == pytest.approx(90, abs=2)
    assert found[1][1] == pytest.approx(90, abs=2)


def test_margin_past_a_resonance_is_the_distance_to_minus_one():
    """A band-pass loop with a resonance of T whose phase rises by 180 deg through it
    (a right-half-plane pole pair of the broken loop, Q = 5 at 100 kHz, |T| > 1): the
    phase at the upper crossing nears +180 deg, so the classical reading there is over
    180 deg; the margin is the distance from T to -1."""
    f = np.logspace(0, 9, 901)
    s = 1j * f / 1e5
    t = 100 * (1j * f / 1e3) / (1 + 1j * f / 1e3) / (1 + 1j * f / 1e7) / (s * s - s / 5 + 1)
    found = lib.crossings(f, t)
    assert len(found) == 2
    for fc, pm in found:
        phase = lib.wrap_deg(np.degrees(np.angle(lib.at(f, t, fc))))
        assert 0 <= pm <= 180
        assert pm == pytest.approx(180 - abs(phase), abs=1)
    # the case the rule is for: unwrapped from |T|'s peak, the upper crossing's
    # classical reading (180 + phase) is over 180 deg
    ph = np.degrees(np.unwrap(np.angle(t)))
    k0 = int(np.argmax(np.abs(t)))
    ph = ph - ph[k0] + lib.wrap_deg(np.degrees(np.angle(t[k0])))
    k1 = int(np.argmin(np.abs(f - found[1][0])))
    assert 180 + ph[k1] > 180


def test_servo_loop_gain(loops):
    for op, gm in SERVO_GM.items():
        f, t, _ = lib.read_loop(loops / f"servo_{op}_v.txt", loops / f"servo_{op}_i.txt")
        for f0 in (10.0, 100.0, 1e3, 1e4, 1e5):
            ddb, dph = close_db(lib.at(f, t, f0), servo_t(f0, gm))
            assert abs(ddb) < 0.5 and abs(dph) < 2, (op, f0, ddb, dph)


def test_swapped_runs_refused(loops, tmp_path):
    shutil.copy(loops / "loop_0_i.txt", tmp_path / "v.txt")
    shutil.copy(loops / "loop_0_v.txt", tmp_path / "i.txt")
    with pytest.raises(lib.MeasError, match="not a voltage-injection run"):
        lib.read_loop(tmp_path / "v.txt", tmp_path / "i.txt")


def loop_set(loops, dest, servo=False):
    for p in loops.glob("servo_*.txt" if servo else "loop_*.txt"):
        shutil.copy(p, dest / p.name)
    return dest


def test_loop_cli(loops, tmp_path):
    figs = figures(post("loop", loop_set(loops, tmp_path)))
    assert list(figs) == ["pm_deg", "fc_mhz", "fl_khz", "ncross", "pm_0u_deg", "pm_10u_deg",
                          "fd1_mhz", "t100k_db", "abeta100k_db"]
    c0 = exact_crossings(lambda x: tia_t(x, TIA_GM2[0]))
    c10 = exact_crossings(lambda x: tia_t(x, TIA_GM2[10]))
    pm0, pm10 = min(p for _, p in c0), min(p for _, p in c10)
    assert figs["ncross"] == 2
    assert figs["fc_mhz"] == pytest.approx(c0[-1][0] / 1e6, rel=0.01)
    assert figs["fl_khz"] == pytest.approx(c0[0][0] / 1e3, rel=0.01)
    assert figs["pm_0u_deg"] == pytest.approx(pm0, abs=2)
    assert figs["pm_10u_deg"] == pytest.approx(pm10, abs=2)
    assert figs["pm_deg"] == pytest.approx(min(pm0, pm10), abs=2)
    level = abs(tia_a1(1e5)) / math.sqrt(2)
    fd1 = 10 ** brentq(lambda x: abs(tia_a1(10 ** x)) - level, 5, 9)
    assert figs["fd1_mhz"] == pytest.approx(fd1 / 1e6, rel=0.01)
    assert figs["t100k_db"] == pytest.approx(20 * math.log10(abs(tia_t(1e5, TIA_GM2[0]))), abs=0.5)
    abeta = 20 * math.log10(abs(tia_a1(1e5) * tia_beta(1e5)))
    assert figs["abeta100k_db"] == pytest.approx(abeta, abs=0.5)


def test_servo_cli(loops, tmp_path):
    figs = figures(post("servo", loop_set(loops, tmp_path, servo=True)))
    worst = {}
    for op, gm in SERVO_GM.items():
        cross = exact_crossings(lambda x: servo_t(x, gm))
        worst[op] = min(p for _, p in cross)
        assert figs[f"fs_{op}u_hz"] == pytest.approx(cross[-1][0], rel=0.01)
        ph10 = lib.wrap_deg(np.degrees(np.angle(servo_t(10.0, gm))))
        assert figs[f"ph10_{op}u_deg"] == pytest.approx(ph10, abs=2)
    assert figs["pm_deg"] == pytest.approx(min(worst[0], worst[1], worst[10]), abs=2)
    assert figs["pm_20u_deg"] == pytest.approx(worst[20], abs=2)


def test_servo_sign_swapped(loops, tmp_path):
    """The integrator loop reads -90 deg at 10 Hz; with its sign swapped, +90 deg."""
    loop_set(loops, tmp_path, servo=True)
    right = figures(post("servo", tmp_path))["ph10_0u_deg"]
    for r in "vi":
        shutil.copy(loops / f"servo_swap_{r}.txt", tmp_path / f"servo_0_{r}.txt")
    swapped = figures(post("servo", tmp_path))["ph10_0u_deg"]
    assert right == pytest.approx(-90, abs=2) and swapped == pytest.approx(90, abs=2)


def test_servo_no_crossing(loops, tmp_path):
    loop_set(loops, tmp_path, servo=True)
    for r in "vi":
        shutil.copy(loops / f"servo_weak_{r}.txt", tmp_path / f"servo_1_{r}.txt")
    out = post("servo", tmp_path)
    assert out.returncode != 0 and out.stdout == ""
    assert "servo_1_v.txt" in out.stderr and "never crosses 1" in out.stderr


# ---- time domain ----------------------------------------------------------------------------

def uneven_time(t_end, n, seed):
    """A fixed-seed uneven time grid from 0 to t_end, as a transient writes it."""
    steps = np.random.default_rng(seed).uniform(0.05, 1.95, n)
    return np.concatenate(([0], np.cumsum(steps) / steps.sum() * t_end))


def test_settling():
    tau, tj = 2e-6, 10e-6
    t = np.union1d(uneven_time(50e-6, 4000, 1), [tj])
    i = 1e-6 * (1 - np.exp(-t / tau))
    final, err = lib.settling(t, i, tj)
    e_end = math.exp(-50e-6 / tau)
    assert final == pytest.approx(1e-6 * (1 - e_end), rel=1e-9)
    assert err == pytest.approx((math.exp(-tj / tau) - e_end) / (1 - e_end) * 100, rel=1e-6)
    # negative current with an overshoot of 10 % at 20 us, after the judging time
    t2 = np.union1d(t, [20e-6])
    final, err = lib.settling(t2, -2e-6 * (1 + 0.1 * np.exp(-((t2 - 20e-6) / 1e-6) ** 2)), tj)
    assert final == pytest.approx(-2e-6) and err == pytest.approx(10, rel=1e-6)
    with pytest.raises(lib.MeasError, match="final value is zero"):
        lib.settling(t, np.zeros_like(t), tj)
    with pytest.raises(lib.MeasError, match="outside the data"):
        lib.settling(t, i, 60e-6)


def test_startup_cli(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    write(tmp_path / "a.txt", ["time", "iref"], t, 1e-6 * (1 - np.exp(-t / 2e-6)))
    write(tmp_path / "b.txt", ["time", "iref"], t, np.full_like(t, 0.8e-6))
    figs = figures(post("startup", tmp_path, "a.txt:20e-6:iref", "b.txt:1e-5:iref_1ms"))
    e_end = math.exp(-20)
    assert figs["iref_err_pct"] == pytest.approx((math.exp(-10) - e_end) / (1 - e_end) * 100, rel=1e-3)
    assert figs["iref_final_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figs["iref_1ms_err_pct"] == 0 and figs["iref_1ms_final_ua"] == pytest.approx(0.8)


def pulse_record(t, pulses, base=0.9, slope=2e3, tau=50e-9, width=1e-6):
    """vout: a ramp base + slope t, plus for each (height, t0) a step rising with tau at t0
    and falling with tau at t0 + width."""
    v = base + slope * t
    for h, t0 in pulses:
        v = v + h * (1 - np.exp(-np.clip(t - t0, 0, None) / tau)) \
              - h * (1 - np.exp(-np.clip(t - t0 - width, 0, None) / tau))
    return v


def expected_step(h, slope=2e3, width=1e-6):
    """top - base of a settled step on the ramp: the window means differ by slope * 1.35 W."""
    return h + slope * 1.35 * width


@pytest.mark.parametrize("height", [0.05, -0.05])
def test_pulse_step(height):
    t = uneven_time(4e-6, 20000, 2)
    v = pulse_record(t, [(height, 2e-6)])
    step = lib.pulse_step(t, v, 2e-6, 1e-6)
    assert step == pytest.approx(expected_step(height), rel=1e-4)
    # the mean is over time, not over samples: an uneven grid does not bias it
    dense = np.union1d(t, np.linspace(1e-6, 1.2e-6, 5000))
    assert lib.pulse_step(dense, pulse_record(dense, [(height, 2e-6)]), 2e-6, 1e-6) == \
        pytest.approx(step, rel=1e-6)


@pytest.mark.parametrize("height", [0.05, -0.05])
def test_pulse_cli(tmp_path, height):
    t = uneven_time(4e-6, 20000, 3)
    write(tmp_path / "pulse.txt", ["time", "vout"], t, pulse_record(t, [(height, 2e-6)]))
    figs = figures(post("pulse", tmp_path, "pulse.txt", "--amp", "0.5e-6", "--t0", "2e-6",
                        "--width", "1e-6", "--name", "zt"))
    step = expected_step(height)
    assert figs["zt_dbohm"] == pytest.approx(20 * math.log10(abs(step) / 0.5e-6), abs=0.01)
    assert figs["zt_sign"] == math.copysign(1, step)


def test_train_cli(tmp_path):
    train = [(0.1e-6, 2e-6), (0.3e-6, 5e-6), (1e-6, 8e-6)]
    zt = [1e5, 0.9e5, 1.2e5]  # V/A per pulse
    t = uneven_time(10e-6, 50000, 4)
    write(tmp_path / "train.txt", ["time", "vout"], t,
          pulse_record(t, [(a * z, t0) for (a, t0), z in zip(train, zt)], slope=0))
    figs = figures(post("train", tmp_path, "train.txt", "--width", "1e-6", "--pulses",
                        ",".join(f"{a}@{t0}" for a, t0 in train)))
    want = [20 * math.log10(z) for z in zt]
    for n, w in enumerate(want, start=1):
        assert figs[f"zt_p{n}_dbohm"] == pytest.approx(w, abs=0.01)
    assert figs["zt_min_dbohm"] == pytest.approx(min(want), abs=0.01)
    assert figs["zt_max_dbohm"] == pytest.approx(max(want), abs=0.01)


# ---- refusals: every post module, every kind of bad file -------------------------------------

def good_inputs(module, d, loops):
    """A valid set of inputs for `module` in d; returns (arguments, the file to spoil, its format)."""
    t = np.linspace(0, 4e-6, 401)
    if module == "ac":
        f = np.logspace(0, 9, 451)
        write(d / "ac.txt", ["frequency", "zt_re", "zt_im"], f, bandpass(f).real, bandpass(f).imag)
        return [], "ac.txt", "ac"
    if module == "noise":
        f = np.logspace(2, 8, 61)
        for name in ("noise.txt", "noise_amb.txt"):
            write(d / name, ["frequency", "inoise_spectrum"], f, np.full_like(f, 1e-12))
        write_wb(d / "noise_wb.txt", np.logspace(3, 9, 61))
        write_contrib(d / "noise_contrib.txt")
        return [], "noise_amb.txt", "noise"
    if module == "loop":
        loop_set(loops, d)
        return [], "loop_0_v.txt", "loop_v"
    if module == "servo":
        loop_set(loops, d, servo=True)
        return [], "servo_10_i.txt", "servo_i"
    if module == "startup":
        for name in ("st_a.txt", "st_b.txt"):
            write(d / name, ["time", "iref"], t, 1e-6 * (1 - np.exp(-t / 1e-7)))
        return ["st_a.txt:2e-6:iref", "st_b.txt:2e-6:iref_1ms"], "st_b.txt", "iref"
    if module == "pulse":
        write(d / "pulse.txt", ["time", "vout"], t, pulse_record(t, [(0.05, 2e-6)]))
        return ["pulse.txt", "--amp", "0.5e-6", "--t0", "2e-6", "--width", "1e-6"], "pulse.txt", "vout"
    if module == "train":
        write(d / "train.txt", ["time", "vout"], t, pulse_record(t, [(0.05, 1.2e-6), (0.1, 2.6e-6)]))
        return ["train.txt", "--width", "1e-6", "--pulses", "0.5e-6@1.2e-6,1e-6@2.6e-6"], "train.txt", "vout"
    raise ValueError(module)


MODULES = ["ac", "noise", "loop", "servo", "startup", "pulse", "train"]


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "nocol"])
@pytest.mark.parametrize("module", MODULES)
def test_refuses_bad_file(loops, tmp_path, module, fault):
    args, target, fmt = good_inputs(module, tmp_path, loops)
    assert post(module, tmp_path, *args).returncode == 0  # the set is good before spoiling
    spoil(tmp_path / target, fault, fmt)
    out = post(module, tmp_path, *args)
    assert out.returncode != 0
    assert out.stdout == ""
    assert target in out.stderr and len(out.stderr.strip().splitlines()) == 1, out.stderr
    expect = {"missing": "No such file", "empty": "empty file", "garbled": "non-numeric cell",
              "nocol": "missing"}[fault]
    assert expect in out.stderr


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "nocol"])
def test_noise_refuses_bad_wb_file(loops, tmp_path, fault):
    good_inputs("noise", tmp_path, loops)
    spoil(tmp_path / "noise_wb.txt", fault, "noise_wb")
    out = post("noise", tmp_path)
    assert out.returncode != 0 and out.stdout == ""
    assert "noise_wb.txt" in out.stderr and len(out.stderr.strip().splitlines()) == 1, out.stderr


@pytest.mark.parametrize("case, expect", [("ragged_ac.txt", "has 2 cells, header has 3"),
                                          ("nan_ac.txt", "NaN or infinite")])
def test_refuses_ragged_and_nan(tmp_path, case, expect):
    shutil.copy(CASES / case, tmp_path / "ac.txt")
    out = post("ac", tmp_path)
    assert out.returncode != 0 and out.stdout == ""
    assert "ac.txt" in out.stderr and expect in out.stderr


def test_refuses_unmeasurable(tmp_path):
    """A low-pass has no corner below 1 MHz: no figure at all, not two of three."""
    f = np.logspace(0, 9, 451)
    h = 1e5 / (1 + 1j * f / 20e6)
    write(tmp_path / "ac.txt", ["frequency", "zt_re", "zt_im"], f, h.real, h.imag)
    out = post("ac", tmp_path)
    assert out.returncode != 0 and out.stdout == ""
    assert "ac.txt" in out.stderr and "no -3 dB point below" in out.stderr


@pytest.mark.parametrize("module, args", [
    ("startup", ["a.txt:20e-6"]), ("startup", ["a.txt:soon:iref"]), ("startup", []),
    ("pulse", ["p.txt", "--amp", "x", "--t0", "0", "--width", "1"]),
    ("train", ["t.txt", "--width", "1e-6", "--pulses", "1e-6@2e-6,3e-6"])])
def test_refuses_bad_arguments(tmp_path, module, args):
    out = post(module, tmp_path, *args)
    assert out.returncode != 0 and out.stdout == ""
    assert len(out.stderr.strip().splitlines()) == 1, out.stderr


def test_requires_signoff_dir():
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    out = subprocess.run([sys.executable, "-m", "meas.ac"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert out.returncode != 0 and out.stdout == "" and "SIGNOFF_DIR" in out.stderr


def test_noise_contributions(tmp_path):
    """Per-device densities from an integrated-noise listing: a MOS by its total line
    only, a resistor's parts added in power; a listing with no total, a line that is
    not a number, or no file at all is refused."""
    path = tmp_path / "c.txt"
    write_contrib(path)
    c = lib.noise_contributions(path, 1e5, 1e7)
    assert c["xdut.xcore.xm1"] == pytest.approx(0.5e-12, rel=1e-4)
    assert c["xdut.xcore.xr2"] == pytest.approx(0.5e-12, rel=1e-4)
    assert c["total"] == pytest.approx(1.0e-12, rel=1e-4)
    assert set(c) == {"xdut.xcore.xm1", "xdut.xcore.xr2", "total"}
    path.write_text(path.read_text().replace("inoise_total = ", "inoise_sum = "))
    with pytest.raises(lib.MeasError, match="no inoise_total"):
        lib.noise_contributions(path, 1e5, 1e7)
    path.write_text("inoise_total = 1e-9\ninoise_total.m.xdut.xm1.model = abc\n")
    with pytest.raises(lib.MeasError, match="not a number"):
        lib.noise_contributions(path, 1e5, 1e7)
    with pytest.raises(lib.MeasError, match="cannot read"):
        lib.noise_contributions(tmp_path / "absent.txt", 1e5, 1e7)


def test_phase_from_start_type2():
    """A type-2 loop passes -180 deg between 1 and 10 Hz: unwrapped it reads below -180,
    where a wrapped angle would read near +170; a swapped one reads near 0."""
    f = np.logspace(0, 3, 61)
    t = 1e6 / ((1 + 1j * f / 0.5) * (1 + 1j * f / 0.8)) * (1 + 1j * f / 300)
    expect = -np.degrees(np.arctan(10 / 0.5) + np.arctan(10 / 0.8)) + np.degrees(np.arctan(10 / 300))
    assert lib.phase_from_start(f, t, 10.0) == pytest.approx(expect, abs=0.5)
    assert lib.phase_from_start(f, -t, 10.0) == pytest.approx(expect + 180, abs=0.5)
    t3 = t / (1 + 1j * f / 2)
    assert lib.phase_from_start(f, t3, 10.0) < -180
    with pytest.raises(lib.MeasError):
        lib.phase_from_start(f, t, 2e3)
