"""Tests of the model's parameter extraction (model/extract.py) as product code:
synthetic block records with known answers (an RC and gm network, an integrator
stage, a window's transfer), both orders wherever it picks the nearer of two, and
its refusal of missing, garbled and failed inputs."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.lib import MeasError  # noqa: E402
from model import extract  # noqa: E402

TWO_PI = 2 * math.pi
F = 10 ** (np.arange(30, 71) / 10)          # 1 kHz to 10 MHz, 10 a decade (F_LO, F_MID on it)

# a core with known parts: every admittance of benches/model/blocks.spice follows from them
CORE = dict(gm1=6e-3, c_in=1.4e-12, g_d1=1.7e-4, c_d1=0.17e-12, cc=5.2e-12, c_g2=75e-15,
            gm2=2.4e-4, gms2=2.7e-4, gds2=3e-6, g_x=2e-8, g_r2=4e-5, c1f=14.8e-12,
            c2f=3.66e-12, c_o1=0.6e-12)


def core_admittances(p, f):
    jw = 1j * TWO_PI * f
    return {"y_d1_in": p["gm1"] + 0 * jw,
            "y_in_in": jw * (p["c2f"] + p["c_in"]),
            "y_d1_d1": p["g_d1"] + jw * (p["c_d1"] + p["cc"]),
            "y_d1_g2": -jw * p["cc"],
            "y_g2_g2": jw * (p["cc"] + p["c_g2"]),
            "y_o1_g2": p["gm2"] + 0 * jw,
            "y_in_x": -jw * p["c2f"],
            "y_x_x": p["gms2"] + p["g_x"] + jw * (p["c1f"] + p["c2f"]),
            "y_o1_x": -p["gms2"] + 0 * jw,
            "y_o1_o1": p["g_r2"] + p["gds2"] + jw * p["c_o1"],
            "y_x_o1": -p["gds2"] + 0 * jw}


def write_ac(path, f, cols):
    """An ngspice wrdata file of complex vectors: each name twice (real, imaginary)."""
    names = list(cols)
    head = ["frequency"] + [n for n in names for _ in (0, 1)]
    rows = [[fk] + [v for n in names for v in (cols[n][k].real, cols[n][k].imag)]
            for k, fk in enumerate(f)]
    path.write_text(" ".join(head) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in r)
                                                     for r in rows) + "\n")


# ---- the core's parameters --------------------------------------------------------

def test_core_parameters_from_known_network(tmp_path):
    write_ac(tmp_path / "core_y.txt", F, core_admittances(CORE, F))
    p = extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})
    for name, value in CORE.items():
        assert p[name] == pytest.approx(value, rel=1e-3), name
    assert p["i20"] == pytest.approx(0.3 * CORE["g_r2"], rel=1e-3)


def test_core_parameters_see_twice_c1(tmp_path):
    """A C1 of twice the units reads as twice C1, and the closed form's gain follows."""
    doubled = dict(CORE, c1f=2 * CORE["c1f"])
    write_ac(tmp_path / "core_y.txt", F, core_admittances(doubled, F))
    p = extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})
    assert p["c1f"] == pytest.approx(2 * CORE["c1f"], rel=1e-3)
    assert 1 + p["c1f"] / p["c2f"] == pytest.approx(1 + 2 * CORE["c1f"] / CORE["c2f"], rel=1e-3)


def test_core_parameters_refuse_a_sign_slip(tmp_path):
    """A follower whose gate lowers its drain current (a swapped port) is an error."""
    cols = core_admittances(CORE, F)
    cols["y_o1_g2"] = -cols["y_o1_g2"]
    write_ac(tmp_path / "core_y.txt", F, cols)
    with pytest.raises(MeasError, match="gm2"):
        extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})


# ---- the closed form ---------------------------------------------------------------

def test_closed_form_tends_to_eq_2_with_a_large_loop_gain():
    p = dict(CORE, gm1=10.0, a_buf=0.9, f_buf=1e12, c_o1=1e-18)
    zt, g, t = extract.closed_form(p, np.array([1e6]))
    assert g == pytest.approx(1 + CORE["c1f"] / CORE["c2f"], rel=1e-12)
    assert abs(zt[0]) == pytest.approx(g / CORE["g_r2"] * 0.9, rel=1e-3)
    assert abs(t[0]) > 1e3


def test_closed_form_loses_the_loop_share_with_a_small_gain():
    """With T0 near 1 the mid-band Zt falls towards half of G R2 a_buf."""
    p = dict(CORE, a_buf=1.0, f_buf=1e12, c_o1=1e-18)
    p["gm1"] = 1e-6
    zt, g, t = extract.closed_form(p, np.array([1e3]))
    assert abs(zt[0]) < 0.1 * g / CORE["g_r2"]


# ---- the servo's stages --------------------------------------------------------------

def stage(f, g_in, g_o, c_n, r_z, c_z, f_a):
    s = 1j * TWO_PI * f
    return g_in / (1 + s / (TWO_PI * f_a)) / (g_o + s * c_n + 1 / (r_z + 1 / (s * c_z)))


@pytest.mark.parametrize("f_a", [1.3e5, 1e12])
def test_stage_fit_recovers_an_integrator(f_a):
    f = 10 ** (np.arange(-20, 51) / 10)              # 0.01 Hz to 100 kHz
    known = (5e-9, 1.5e-12, 5.2e5, 1.28e-10)
    h = stage(f, 2e-7, *known, f_a)
    fitted, err_db = extract.stage_fit(f, h, 2e-7, (1e-11, 1e-13, 1e6, 50e-12, 1e6))
    for got, want in zip(fitted[:4], known):
        assert got == pytest.approx(want, rel=1e-2)
    assert fitted[4] == pytest.approx(min(f_a, extract.F_A_MAX), rel=5e-2)
    assert err_db < 0.01


def test_stage_fit_scale_follows_the_transconductance():
    """The same record read with a gm twice as large gives half R_z and twice C_z:
    the stage's impedance scale follows the operating-point gm it is given."""
    f = 10 ** (np.arange(-20, 51) / 10)
    h = stage(f, 2e-7, 5e-9, 1.5e-12, 5.2e5, 1.28e-10, 1e12)
    (g_o, c_n, r_z, c_z, _), _ = extract.stage_fit(f, h, 4e-7, (1e-11, 1e-13, 1e6, 50e-12, 1e6))
    assert r_z == pytest.approx(5.2e5 / 2, rel=1e-2)
    assert c_z == pytest.approx(2 * 1.28e-10, rel=1e-2)


# ---- the windows, the clamp and the lag ----------------------------------------------

@pytest.mark.parametrize("known", [(0.20, 0.030, 0.29), (0.25, 0.028, 0.31)])
def test_window_fit_recovers_its_shape(known):
    u = np.arange(-0.45, 0.4501, 0.005)
    i = 55e-9 * extract.window_share(u, *known)
    (u_t, w, b), misfit = extract.window_fit(u, i, 0.15)
    assert (u_t, w, b) == pytest.approx(known, rel=2e-2)
    assert misfit < 1e-3


def test_window_fit_refuses_a_dead_window():
    u = np.arange(-0.45, 0.4501, 0.005)
    with pytest.raises(MeasError, match="no current"):
        extract.window_fit(u, 0 * u, 0.15)


@pytest.mark.parametrize("up_first", [True, False])
def test_clamp_room_takes_the_nearer_side_in_either_order(up_first):
    svo = {"sv_vtq": 1.0, "sv_c1": 1.1}
    if up_first:       # Mk1 conducts 0.3 V above c1, Mk2 0.5 V below
        svo.update(sv_vthk1=0.4, sv_vthk2=0.4)
        want = 0.3
    else:              # Mk1 0.6 V above, Mk2 0.2 V below
        svo.update(sv_vthk1=0.7, sv_vthk2=0.1)
        want = 0.2
    assert extract.clamp_room(svo) == pytest.approx(want)


def test_lag_of_a_first_order_response():
    t = np.linspace(0, 100e-6, 20001)
    tau = 4e-6
    y = np.where(t > 20e-6, 1 - np.exp(-(t - 20e-6) / tau), 0.0)
    assert extract.lag(t, y, 20e-6, span=40e-6) == pytest.approx(tau, rel=2e-2)


# ---- refusals ------------------------------------------------------------------------

def test_read_ac_refuses_missing_garbled_and_nan(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        extract.read_ac(str(tmp_path / "none.txt"), ["y"])
    write_ac(tmp_path / "a.txt", F, {"y": 1j * F})
    f, (y,) = extract.read_ac(str(tmp_path / "a.txt"), ["y"])
    assert y[0] == pytest.approx(1j * F[0])
    with pytest.raises(MeasError, match="complex column pair"):
        extract.read_ac(str(tmp_path / "a.txt"), ["z"])
    text = (tmp_path / "a.txt").read_text().splitlines()
    (tmp_path / "b.txt").write_text("\n".join(text[:5] + [text[5].replace("e", "x", 1)]))
    with pytest.raises(MeasError, match="non-numeric"):
        extract.read_ac(str(tmp_path / "b.txt"), ["y"])
    (tmp_path / "c.txt").write_text("\n".join(text[:5] + [" ".join(text[5].split()[:2])]))
    with pytest.raises(MeasError, match="do not match"):
        extract.read_ac(str(tmp_path / "c.txt"), ["y"])
    (tmp_path / "d.txt").write_text("\n".join(text[:5] + [text[5].split()[0] + " nan nan"]))
    with pytest.raises(MeasError, match="NaN"):
        extract.read_ac(str(tmp_path / "d.txt"), ["y"])


def test_core_parameters_refuse_a_missing_record(tmp_path):
    with pytest.raises(MeasError, match="cannot read"):
        extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})


def run_bench(env):
    return subprocess.run([sys.executable, "-m", "model.extract"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def test_bench_fails_without_its_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    out = run_bench(env)
    assert out.returncode != 0 and "SIGNOFF_HEADER is not set" in out.stderr
    assert out.stdout == ""


def test_bench_fails_when_ngspice_fails(tmp_path):
    """A header that is not SPICE voids the first simulation: non-zero, nothing printed."""
    (tmp_path / "header.spice").write_text(".include /nonexistent/models.spice\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), SIGNOFF_DIR=str(tmp_path),
               SIGNOFF_VDD="1.8")
    out = run_bench(env)
    assert out.returncode != 0 and "ngspice failed" in out.stderr
    assert out.stdout == ""
