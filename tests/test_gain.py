"""Tests of meas.gain (the gain-setting benches) on synthetic records with known answers."""
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from test_meas import figures, post, write

SETTINGS = (25, 50, 200, 500)
RATIO_DB = {25: -12.04, 50: -6.02, 200: 6.02, 500: 13.98}
F = np.logspace(0, 9, 181)


def band_pass(f, z0, f_low, f_high):
    s = 1j * f
    return z0 * (s / f_low) / (1 + s / f_low) / (1 + s / f_high)


def write_complex(path, name, f, h):
    write(path, ["frequency", f"{name}_re", f"{name}_im"], f, h.real, h.imag)


def ac_files(d, f_high=None, skip=()):
    f_high = f_high or {}
    write_complex(d / "ac_100k.txt", "zt", F, band_pass(F, 1e5, 4e3, 15e6))
    for s in SETTINGS:
        if s not in skip:
            z0 = 1e5 * 10 ** (RATIO_DB[s] / 20)
            write_complex(d / f"ac_{s}k.txt", "zt", F, band_pass(F, z0, 4e3, f_high.get(s, 15e6)))


def test_ac_ratios_and_corners(tmp_path):
    # each setting its own upper corner, so a swapped file shows
    corners = {25: 20e6, 50: 12e6, 200: 8e6, 500: 3e6}
    ac_files(tmp_path, corners)
    figs = figures(post("gain", tmp_path, "ac"))
    ref = 20 * math.log10(abs(band_pass(1e6, 1e5, 4e3, 15e6)))
    for s in SETTINGS:
        exact = 20 * math.log10(abs(band_pass(1e6, 1e5 * 10 ** (RATIO_DB[s] / 20), 4e3, corners[s])))
        assert figs[f"ratio_{s}k_db"] == pytest.approx(exact - ref, abs=0.005)
        # -3 dB from the 1 MHz reading, which the pole has already lowered
        high = corners[s] * math.sqrt(1 + 2 * (1e6 / corners[s]) ** 2)
        assert figs[f"f3db_high_{s}k_mhz"] == pytest.approx(high / 1e6, rel=0.005)
        mid = abs(band_pass(1e6, 1, 4e3, corners[s]))
        low = brentq(lambda f: abs(band_pass(f, 1, 4e3, corners[s])) - mid / math.sqrt(2), 1e2, 1e5)
        assert figs[f"f3db_low_{s}k_khz"] == pytest.approx(low / 1e3, rel=0.005)


def test_ac_missing_setting_fails(tmp_path):
    ac_files(tmp_path, skip=(200,))
    out = post("gain", tmp_path, "ac")
    assert out.returncode != 0 and out.stdout == ""
    assert "ac_200k.txt" in out.stderr


def test_unknown_bench_fails(tmp_path):
    out = post("gain", tmp_path, "nothing")
    assert out.returncode != 0 and out.stdout == ""


def test_noise_each_setting(tmp_path):
    f = np.logspace(4, 8, 81)
    density = {25: 1.9e-12, 50: 1.1e-12, 200: 0.8e-12, 500: 0.7e-12}
    for s in SETTINGS:
        write(tmp_path / f"noise_{s}k.txt", ["frequency", "inoise_spectrum"], f, np.full_like(f, density[s]))
    figs = figures(post("gain", tmp_path, "noise"))
    for s in SETTINGS:
        assert figs[f"in_rms_{s}k_pa"] == pytest.approx(density[s] * 1e12, rel=1e-6)


def two_pole(f, t0, p1, p2):
    return t0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def two_pole_margin(t0, p1, p2):
    """Crossing frequency and phase margin of two_pole, in closed form."""
    a, b = 1 / p1 ** 2, 1 / p2 ** 2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - t0 ** 2))) / (2 * a * b)
    fc = math.sqrt(x)
    return fc, 180 - math.degrees(math.atan(fc / p1) + math.atan(fc / p2))


def loop_pair(d, name, t):
    """Voltage and current runs of a unilateral loop of gain t: vf = -t vr, vf - vr = 1;
    the current run's probe current is zero."""
    vr = -1 / (1 + t)
    write(d / f"{name}_v.txt", ["frequency", "vf_re", "vf_im", "vr_re", "vr_im", "ip_re", "ip_im"],
          F, (t * -vr).real, (t * -vr).imag, vr.real, vr.imag, np.zeros_like(F), np.zeros_like(F))
    half = np.full_like(F, 0.5)
    zero = np.zeros_like(F)
    write(d / f"{name}_i.txt", ["frequency", "vf_re", "vf_im", "vr_re", "vr_im", "ip_re", "ip_im"],
          F, half, zero, half, zero, zero, zero)


@pytest.mark.parametrize("worse", [0, 10])
def test_loop_worst_margin_either_ambient(tmp_path, worse):
    loops = {"good": (20.0, 2e6, 80e6), "bad": (20.0, 2e6, 30e6)}
    for s in SETTINGS:
        for a in (0, 10):
            loop_pair(tmp_path, f"loop_{s}k_{a}", two_pole(F, *loops["bad" if a == worse else "good"]))
    figs = figures(post("gain", tmp_path, "loop"))
    fc0, _ = two_pole_margin(*loops["bad" if worse == 0 else "good"])
    _, pm_bad = two_pole_margin(*loops["bad"])
    for s in SETTINGS:
        assert figs[f"pm_{s}k_deg"] == pytest.approx(pm_bad, abs=0.3)
        assert figs[f"fc_{s}k_mhz"] == pytest.approx(fc0 / 1e6, rel=0.01)


def test_loop_swapped_runs_refused(tmp_path):
    for s in SETTINGS:
        for a in (0, 10):
            loop_pair(tmp_path, f"loop_{s}k_{a}", two_pole(F, 20.0, 2e6, 80e6))
    (tmp_path / "loop_50k_10_v.txt").rename(tmp_path / "keep.txt")
    (tmp_path / "loop_50k_10_i.txt").rename(tmp_path / "loop_50k_10_v.txt")
    (tmp_path / "keep.txt").rename(tmp_path / "loop_50k_10_i.txt")
    out = post("gain", tmp_path, "loop")
    assert out.returncode != 0 and out.stdout == ""


def step_record(t, pulses, base=0.9, tau=40e-9):
    """vout falling by height during each (t0, width, height), edges with tau."""
    v = np.full_like(t, base)
    for t0, width, height in pulses:
        v -= height * ((1 - np.exp(-np.clip(t - t0, 0, None) / tau))
                       - (1 - np.exp(-np.clip(t - t0 - width, 0, None) / tau)))
    return v


PULSES = {25: [(5e-6, 1e-6, 1.5e-6), (25e-6, 0.5e-6, 3e-6)], 50: [(5e-6, 1e-6, 1e-6)],
          200: [(5e-6, 1e-6, 0.25e-6)], 500: [(5e-6, 1e-6, 0.1e-6)]}


def pulse_files(d, offset_db):
    t = np.linspace(0, 30e-6, 30001)
    for s in SETTINGS:
        zt = 1e3 * s
        write_complex(d / f"ac1m_{s}k.txt", "zt", np.array([0.9e6, 1e6, 1.1e6]), np.full(3, zt + 0j))
        pulses = [(t0, w, a * zt * 10 ** (offset_db[s] / 20)) for t0, w, a in PULSES[s]]
        write(d / f"pulse_{s}k.txt", ["time", "vout"], t, step_record(t, pulses))


def test_pulse_against_ac(tmp_path):
    offset = {25: 0.3, 50: -0.4, 200: 0.1, 500: -0.2}
    pulse_files(tmp_path, offset)
    figs = figures(post("gain", tmp_path, "pulse"))
    for s in SETTINGS:
        assert figs[f"pulse_err_{s}k_db"] == pytest.approx(offset[s], abs=0.01)
        assert figs[f"pulse_{s}k_dbohm"] == pytest.approx(20 * math.log10(1e3 * s) + offset[s], abs=0.01)
    assert figs["pulse_err_short_25k_db"] == pytest.approx(offset[25], abs=0.01)


def test_pulse_missing_ac_fails(tmp_path):
    pulse_files(tmp_path, {s: 0 for s in SETTINGS})
    (tmp_path / "ac1m_500k.txt").unlink()
    out = post("gain", tmp_path, "pulse")
    assert out.returncode != 0 and out.stdout == ""


# ---- the switching bench ---------------------------------------------------------
EDGES = ((60e-6, 500), (220e-6, 25), (380e-6, 100))
AMPS = {100: 0.2e-6, 500: 0.1e-6, 25: 0.2e-6}
ZT = {100: 1e5, 500: 5e5, 25: 2.5e4}


def switch_files(d, error_db, dip=None, glitch=0.0):
    """gain.txt with each pulse reading ZT of its setting, times 10^(error_db(t0)/20);
    out1 at 1.5 V with an optional (edge, depth, length) dip after an edge and a 5 ns
    glitch of `glitch` volts at every edge."""
    t = np.union1d(np.linspace(0, 540e-6, 108001), [e + k * 1e-9 for e, _ in EDGES for k in range(0, 6)])
    pulses = []
    for k in range(27):
        t0 = 10e-6 + 20e-6 * k
        setting = 100
        for edge, new in EDGES:
            if t0 >= edge:
                setting = new
        pulses.append((t0, 1e-6, AMPS[setting] * ZT[setting] * 10 ** (error_db(t0) / 20)))
    out1 = np.full_like(t, 1.5)
    if dip:
        edge, depth, length = dip
        inside = (t > edge) & (t < edge + length)
        out1[inside] -= depth
    for edge, _ in EDGES:
        out1[(t > edge) & (t < edge + 5e-9)] -= glitch
    write(d / "gain.txt", ["time", "vout", "out1", "vsup"], t, step_record(t, pulses), out1, np.full_like(t, 1.8))
    for s, z in ZT.items():
        write_complex(d / f"ac1m_{s}k.txt", "zt", np.array([0.9e6, 1e6, 1.1e6]), np.full(3, z + 0j))


def test_switch_settling_and_draw(tmp_path):
    # 500 kOhm: the pulses at 70 and 90 us read 3 dB low, from 110 us on within 1 dB;
    # 25 kOhm: only its first pulse (230 us) is off, by +2 dB; 100 kOhm settled at once
    def error(t0):
        if 60e-6 < t0 < 100e-6:
            return -3.0
        return 2.0 if 225e-6 < t0 < 235e-6 else 0.0
    # out1 falls 0.1 V (room 0.3 V) for 20 us after the edge to 500 kOhm, and glitches
    # by 0.5 V for 5 ns at every edge, which draws no charge
    switch_files(tmp_path, error, dip=(60e-6, 0.1, 20e-6), glitch=0.5)
    figs = figures(post("gain", tmp_path, "switch"))
    assert figs["settle_to500k_us"] == pytest.approx(110 + 1 - 60, abs=0.01)
    assert figs["settle_to25k_us"] == pytest.approx(250 + 1 - 220, abs=0.01)
    assert figs["settle_to100k_us"] == pytest.approx(390 + 1 - 380, abs=0.01)
    assert figs["draw_to500k"] == pytest.approx(0.1 / 0.3, rel=0.02)
    assert figs["draw_to25k"] < 0.02 and figs["draw_to100k"] < 0.02


def test_switch_never_settled_fails(tmp_path):
    switch_files(tmp_path, lambda t0: -2.0 if t0 > 380e-6 else 0.0)
    out = post("gain", tmp_path, "switch")
    assert out.returncode != 0 and out.stdout == ""
    assert "dB off its setting" in out.stderr


def test_switch_missing_column_fails(tmp_path):
    switch_files(tmp_path, lambda t0: 0.0)
    text = (tmp_path / "gain.txt").read_text().replace("vsup", "vdd ")
    (tmp_path / "gain.txt").write_text(text)
    out = post("gain", tmp_path, "switch")
    assert out.returncode != 0 and out.stdout == ""
