"""Tests of the model's parameter extraction (model/extract.py) as product code:
synthetic block records with known answers (an RC and gm network, an integrator
stage, a whole amb_sink record with its stages in both signs and both windows,
the closed form's terms), both orders wherever it picks the nearer of two, and
its refusal of missing, garbled and failed inputs."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.lib import MeasError  # noqa: E402
from model import extract, records  # noqa: E402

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


def write_core(path, p, setting=100, ports=None):
    """core_y_<setting>k.txt for the core p: the admittances driven from `ports`
    (all five unless given), named as core.spice writes them."""
    cols = core_admittances(p, F)
    keep = [name for name, port, _ in extract.CORE_Y if ports is None or port in ports]
    write_ac(path / f"core_y_{setting}k.txt", F, {f"{n}_{setting}k": cols[n] for n in keep})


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
    write_core(tmp_path, CORE)
    p = extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})
    for name, value in CORE.items():
        assert p[name] == pytest.approx(value, rel=1e-3), name
    assert p["i20"] == pytest.approx(0.3 * CORE["g_r2"], rel=1e-3)


def test_core_parameters_see_twice_c1(tmp_path):
    """A C1 of twice the units reads as twice C1, and the closed form's gain follows."""
    doubled = dict(CORE, c1f=2 * CORE["c1f"])
    write_core(tmp_path, doubled)
    p = extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})
    assert p["c1f"] == pytest.approx(2 * CORE["c1f"], rel=1e-3)
    assert 1 + p["c1f"] / p["c2f"] == pytest.approx(1 + 2 * CORE["c1f"] / CORE["c2f"], rel=1e-3)


def test_core_parameters_refuse_a_sign_slip(tmp_path):
    """A follower whose gate lowers its drain current (a swapped port) is an error."""
    cols = core_admittances(CORE, F)
    cols["y_o1_g2"] = -cols["y_o1_g2"]
    write_ac(tmp_path / "core_y_100k.txt", F, {f"{n}_100k": v for n, v in cols.items()})
    with pytest.raises(MeasError, match="gm2"):
        extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})


# ---- the gain settings ----------------------------------------------------------------

def test_each_setting_reads_its_own_c1_and_follower(tmp_path):
    """At 25 kOhm the core has 1.2 pF of C1 and a follower degenerated 7x (its
    series resistor): read from that setting's copies, while its input stage
    (driven from in and d1, which nothing switches) comes from the nominal one."""
    write_core(tmp_path, CORE)
    low = dict(CORE, c1f=1.2e-12, gm2=CORE["gm2"] / 7, gms2=CORE["gms2"] / 7, gm1=1.0)
    write_core(tmp_path, low, 25, extract.SWITCHED_PORTS)
    p = extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5}, 25)
    assert p["c1f"] == pytest.approx(1.2e-12, rel=1e-3)
    assert p["gm2"] == pytest.approx(CORE["gm2"] / 7, rel=1e-3)
    assert p["gms2"] == pytest.approx(CORE["gms2"] / 7, rel=1e-3)
    assert p["gm1"] == pytest.approx(CORE["gm1"], rel=1e-3)
    assert extract.core_params(str(tmp_path), {"vdd": 1.8, "op_out1": 1.5})["c1f"] == \
        pytest.approx(CORE["c1f"], rel=1e-3)


def test_core_copies_hold_every_setting():
    """Five copies at 100 kOhm, the switched ports' at each other setting, and
    each setting's file of admittances."""
    inst, data = extract.core_copies("/run")
    lines = inst.splitlines()
    assert len(lines) == 5 + 4 * len(extract.SWITCHED_PORTS)
    for k in extract.SETTINGS:
        assert f"wrdata /run/core_y_{k}k.txt" in data
        ports = extract.CORE_PORTS if k == 100 else extract.SWITCHED_PORTS
        assert sum(f" setting={k} " in ln for ln in lines) == len(ports)


@pytest.mark.parametrize("setting, code", [(25, "0000"), (500, "1111")])
def test_setting_runs_set_the_thermometer_code(setting, code):
    """The gain pins at each compared setting as benches/common.inc sets them."""
    runs = extract.setting_runs("/run", "1.8").split("wrdata")
    k = extract.COMPARED.index(setting)
    levels = [runs[k].split(f"alter vgain{n} dc = ")[1].split()[0] for n in (1, 2, 3, 4)]
    assert "".join("1" if v == "1.8" else "0" for v in levels) == code
    assert f"/run/rx_ac_{setting}k.txt" in runs[k + 1]


def test_thermometer_code_matches_the_bench():
    """GAIN_PINS against benches/common.inc's sources."""
    text = (ROOT / "benches/common.inc").read_text()
    for n, at in extract.GAIN_PINS.items():
        assert f"Vgain{n} gain{n}_s 0 {{setting >= {at} ? vdd : 0}}" in text


# ---- the closed form ---------------------------------------------------------------

def test_closed_form_tends_to_eq_2_with_a_large_loop_gain():
    p = dict(CORE, gm1=10.0, a_buf=0.9, f_buf=1e12, c_o1=1e-18)
    zt, g, t = extract.closed_form(p, np.array([1e6]))
    assert g == pytest.approx(1 + CORE["c1f"] / CORE["c2f"], rel=1e-12)
    assert abs(zt[0]) == pytest.approx(g / CORE["g_r2"] * 0.9, rel=1e-3)
    assert abs(t[0]) > 1e3


def test_closed_form_poles_have_known_values():
    """Each term of the closed form for CORE, worked by hand: beta = C2/(C2 + C_in +
    2 pF), k_cc = Cc/(Cc + C_g2), T0 = gm1/g_d1 k_cc gm2/(gms2 + g_x) beta,
    f_d1 = g_d1/(2 pi (C_d1 + k_cc C_g2)), f_x = (gms2 + g_x)/(2 pi (C1 + C2 (1 -
    beta))), f_o1 = g_r2/(2 pi C_o1). Within 0.1 %: a factor of 2 or a lost 2 pi
    is far outside."""
    q = extract.loop_poles(CORE)
    assert q["g"] == pytest.approx(5.04372, rel=1e-4)
    assert q["beta"] == pytest.approx(0.518414, rel=1e-4)
    assert q["k_cc"] == pytest.approx(0.985782, rel=1e-4)
    assert q["t0"] == pytest.approx(16.0315, rel=1e-3)
    assert q["f_d1"] == pytest.approx(110.917e6, rel=1e-3)
    assert q["f_x"] == pytest.approx(2.59470e6, rel=1e-3)
    assert q["f_o1"] == pytest.approx(10.6103e6, rel=1e-3)


def test_closed_form_eta_is_one_half_at_unit_loop_gain():
    """gm1 set for T0 = 1 (0.374263 mS): well below the poles, Zt = G R2 a_buf / 2."""
    p = dict(CORE, gm1=0.374263e-3, a_buf=0.9, f_buf=1e12)
    assert extract.loop_poles(p)["t0"] == pytest.approx(1.0, rel=1e-5)
    zt, g, t = extract.closed_form(p, np.array([1e3]))
    assert abs(t[0]) == pytest.approx(1.0, rel=1e-4)
    assert abs(zt[0]) == pytest.approx(5.04372 / 4e-5 * 0.9 * 0.5, rel=1e-3)


def test_closed_form_loses_the_loop_share_with_a_small_gain():
    """With T0 near 1 the mid-band Zt falls towards half of G R2 a_buf."""
    p = dict(CORE, a_buf=1.0, f_buf=1e12, c_o1=1e-18)
    p["gm1"] = 1e-6
    zt, g, t = extract.closed_form(p, np.array([1e3]))
    assert abs(zt[0]) < 0.1 * g / CORE["g_r2"]


# ---- the servo's stages --------------------------------------------------------------

def stage(f, g_in, g_o, c_n, r_z, c_z, f_a, t_z=0.0):
    s = 1j * TWO_PI * f
    return (g_in * (1 + s * t_z) / (1 + s / (TWO_PI * f_a))
            / (g_o + s * c_n + 1 / (r_z + 1 / (s * c_z))))


@pytest.mark.parametrize("f_a, t_z", [(1.3e5, 0.0), (1e12, 0.0), (1e12, -4e-7), (3e5, -5e-7)])
def test_stage_fit_recovers_an_integrator(f_a, t_z):
    f = 10 ** (np.arange(-20, 51) / 10)              # 0.01 Hz to 100 kHz
    known = (5e-9, 1.5e-12, 5.2e5, 1.28e-10)
    h = stage(f, 2e-7, *known, f_a, t_z)
    fitted, err_db = extract.stage_fit(f, h, 2e-7, (1e-11, 1e-13, 1e6, 50e-12, 1e6))
    for got, want in zip(fitted[:4], known):
        assert got == pytest.approx(want, rel=1e-2)
    # a pole near the band's edge trades with the zero: only then are they free
    if f_a > 1e9:
        assert fitted[4] == extract.F_A_MAX and fitted[5] == pytest.approx(t_z, abs=2e-8)
    assert err_db < 0.01


def test_stage_fit_scale_follows_the_transconductance():
    """The same record read with a gm twice as large gives half R_z and twice C_z:
    the stage's impedance scale follows the operating-point gm it is given."""
    f = 10 ** (np.arange(-20, 51) / 10)
    h = stage(f, 2e-7, 5e-9, 1.5e-12, 5.2e5, 1.28e-10, 1e12)
    (g_o, c_n, r_z, c_z, _, _), _ = extract.stage_fit(f, h, 4e-7, (1e-11, 1e-13, 1e6, 50e-12, 1e6))
    assert r_z == pytest.approx(5.2e5 / 2, rel=1e-2)
    assert c_z == pytest.approx(2 * 1.28e-10, rel=1e-2)


def test_stage_fit_keeps_the_sign():
    """An inverted stage read with a negative transconductance fits as well as the
    upright one: the sign is the data's, not dropped."""
    f = 10 ** (np.arange(-20, 51) / 10)
    h = -stage(f, 2e-7, 5e-9, 1.5e-12, 5.2e5, 1.28e-10, 1e12)
    fitted, err_db = extract.stage_fit(f, h, -2e-7, (1e-11, 1e-13, 1e6, 50e-12, 1e6))
    assert fitted[2] == pytest.approx(5.2e5, rel=1e-2) and err_db < 0.01
    _, err_db = extract.stage_fit(f, h, 2e-7, (1e-11, 1e-13, 1e6, 50e-12, 1e6))
    assert err_db > 1


# ---- a synthetic amb_sink record: the servo's stages and both windows -----------------

F_AMB = 10 ** (np.arange(-20, 91) / 10)             # 0.01 Hz to 1 GHz, as blocks.spice
SVO = dict(sv_gm1=5e-7, sv_id1=2e-8, sv_gm2=5.1e-7, sv_id2=1.96e-8, sv_is=3e-12,
           sv_vt=1.193, sv_vth=1.329, sv_vtl=1.012, sv_vtq=1.195, sv_c1=1.329,
           sv_vthk1=0.64, sv_vthk2=0.78)
# the stages: OTA1's divider (p, vt per volt at d1s), OTA1, the follower's divider,
# OTA2 (g_o, C_n, R_z, C_z, f_a, t_z), the V->I (g_vi, f_vi), R_B and the sink
DIV1 = (0.42, 0.229)
OTA1 = (3e-9, 0.3e-12, 1.1e6, 60e-12, 1e12, -3.7e-7)
DIV2 = 0.081
OTA2 = (3.8e-9, 1.2e-12, 1.73e6, 101e-12, 1e12, -5.4e-7)
VI = (1.69e-5, 7.4e4)
G_B, C_B = 1.58e-6, 40e-15


def amb_ac(negate=(), resonance_hz=None):
    """The columns of amb_ac.txt for the known stages; each stage named in `negate`
    is inverted, and a resonance (which no stage has) may be put into OTA1."""
    f, s = F_AMB, 1j * TWO_PI * F_AMB
    sign = {k: -1 if k in negate else 1 for k in ("ota1", "ota2", "vi")}
    h_p, h_vt = DIV1[0] + 0 * s, DIV1[1] + 0 * s
    h_v1 = (h_p - h_vt) * stage(f, sign["ota1"] * SVO["sv_gm1"], *OTA1)
    if resonance_hz:
        w0 = TWO_PI * resonance_hz
        h_v1 = h_v1 / (1 + s / (3 * w0) + (s / w0) ** 2)
    h_t2 = DIV2 * h_v1
    h_v2 = h_t2 * stage(f, sign["ota2"] * SVO["sv_gm2"], *OTA2)
    g_s = -h_v2 * sign["vi"] * VI[0] / (1 + s / (TWO_PI * VI[1]))
    return {"h_p": h_p, "h_vt": h_vt, "h_v1": h_v1, "h_t2": h_t2, "h_v2": h_v2, "g_s": g_s,
            "y_b": G_B + s * C_B}


# the windows: (threshold outwards, scale, bleed, drive when open, share into v2, lag)
WIN = {"h": (0.165, 0.041, 0.60, 2.7e-7, 0.21, 0.6e-6), "l": (0.212, 0.038, 0.62, 2.5e-7, 0.12, 1.0e-6)}
C_V2, G_VI, K_VI = 102e-12, 1.69e-5, 2.6e-5


def write_windows(path, swap=False):
    """amb_win_dc.txt (each window diode's current against d1) and amb_win.txt
    (d1 stepped low, then high, as benches/model/window.spice with the steps
    model/extract.py gives): each window opens on its own side, after its lag, and
    drives v2 (through C_z2), whose fall the V->I's square law turns into sink.
    With swap, each window conducts on the other side."""
    v = np.arange(-0.45, 0.4501, 0.005)
    cols = {}
    for side, out in (("h", v), ("l", -v)):
        u_t, w, b = WIN[side][:3]
        cols[side] = 55e-9 * extract.window_share(-out if swap else out, u_t, w, b)
    text = "v-sweep iwh iwl\n" + "".join(f"{a:.9e} {b:.9e} {c:.9e}\n"
                                           for a, b, c in zip(v, cols["h"], cols["l"]))
    (path / "amb_win_dc.txt").write_text(text)
    t = np.arange(0, extract.T_END + 1e-9, 0.02e-6)
    drive = {}
    for side, t_on, t_off, step in (("l", extract.T_LOW, extract.T_HIGH, extract.D_STEP),
                                    ("h", extract.T_HIGH, extract.T_END, extract.D_STEP)):
        u_t, w, b, i_w, _, tau = WIN[side]
        on = (t > t_on) & (t <= t_off)
        drive[side] = np.where(on, 1 - np.exp(-np.maximum(t - t_on, 0) / tau), 0.0) * i_w * float(
            extract.window_share(step, u_t, w, b))
    dv2 = np.cumsum(drive["h"] - drive["l"]) * (t[1] - t[0]) / C_V2
    fall = np.maximum(-dv2, 0)
    i_s = 3e-12 + G_VI * -dv2 + K_VI * fall ** 2
    rows = [t, i_s, 1.2 + dv2]
    for side in ("h", "l"):
        k = WIN[side][4]
        rows += [(1 - k) * drive[side], k * drive[side]]
    (path / "amb_win.txt").write_text(
        "time is_w v2_w iwh_c2 iwh_v2 iwl_c2 iwl_v2\n"
        + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in zip(*rows)))


G_VI10 = 3.65e-5                                    # the V->I's conductance at 10 uA


def write_vi10(path, g10=G_VI10, taken=10e-6):
    """amb_ac10.txt and blocks_op10.txt: amb_sink at `taken` of ambient, its V->I
    of conductance g10 with the pole of VI."""
    s = 1j * TWO_PI * F_AMB
    h_v2 = 0.05 / (1 + s / (TWO_PI * 3.0)) + 0 * s
    write_ac(path / "amb_ac10.txt", F_AMB,
             {"h_v2_10": h_v2, "g_s_10": -h_v2 * g10 / (1 + s / (TWO_PI * VI[1]))})
    (path / "blocks_op10.txt").write_text(f"sv_in10 = {taken:.9e}\n")


def servo_record(tmp_path, **kw):
    write_ac(tmp_path / "amb_ac.txt", F_AMB, amb_ac(**kw))
    write_windows(tmp_path)
    write_vi10(tmp_path)
    p = {"c_in": 1.4e-12}
    extract.servo_params(str(tmp_path), SVO, p)
    return p


def test_servo_stages_from_a_known_record(tmp_path):
    p = servo_record(tmp_path)
    e1 = DIV1[0] - DIV1[1]
    assert p["ga"] == pytest.approx(SVO["sv_gm1"] * e1, rel=1e-3)
    assert p["gb"] == pytest.approx(SVO["sv_gm2"] * DIV2, rel=1e-3)
    for key, known in (("1", OTA1), ("2", OTA2)):
        c_n = "c_v1" if key == "1" else "c_p"
        for name, want in zip((f"go{key}", c_n, f"r_z{key}", f"c_z{key}"), known):
            assert p[name] == pytest.approx(want, rel=1e-2), name
        assert p[f"tz{key}"] == pytest.approx(known[5], rel=2e-2)
        assert p[f"fit{key}_db"] < 0.01
    assert p["g_vi"] == pytest.approx(VI[0], rel=1e-3)
    assert p["f_vi"] == pytest.approx(VI[1], rel=1e-2)
    assert p["g_b"] == pytest.approx(G_B, rel=1e-3)
    assert p["c_b"] == pytest.approx(C_B, rel=1e-3)
    assert all(p[f"sign_{k}"] == 1 for k in extract.STAGES)


@pytest.mark.parametrize("stage_key, name", [("ota1", "OTA1"), ("ota2", "OTA2"), ("vi", "V->I")])
def test_servo_sign_error_is_an_error(tmp_path, stage_key, name):
    """Each stage inverted in turn (the rest as built): the extraction stops and
    names the stage; the model is never built with a servo of the wrong sign."""
    with pytest.raises(MeasError, match=f"servo sign: .*{re.escape(name)}.*inverted"):
        servo_record(tmp_path, negate=(stage_key,))


def test_servo_sign_reads_the_phase_at_10_hz():
    """An integrator that leaks at 5 Hz still reads as upright; its inverse as
    inverted; a stage at -10 deg (no integrator) is neither."""
    f = F_AMB
    up = stage(f, 5e-7, TWO_PI * 5 * 60e-12, 0.3e-12, 1.1e6, 60e-12, 1e12)
    assert extract.stage_sign(f, up, "ota1")[0] == 1
    assert extract.stage_sign(f, -up, "ota1")[0] == -1
    flat = 1 / (1 + 1j * f / 57.0)
    with pytest.raises(MeasError, match="neither"):
        extract.stage_sign(f, flat, "ota1")


def test_servo_misfit_over_1_db_is_an_error(tmp_path):
    """A resonance that no stage has (Q = 3 at 2 kHz in OTA1, a peak of 9.5 dB)
    misses the stage's shape by dBs: an error, and the bench exits non-zero with
    nothing printed."""
    with pytest.raises(MeasError, match="OTA1's stage fit misses by"):
        servo_record(tmp_path, resonance_hz=2e3)
    with pytest.raises(SystemExit) as stop:
        extract.main(lambda: servo_record(tmp_path, resonance_hz=2e3), "model.extract")
    assert stop.value.code not in (0, None)


def test_windows_each_from_its_own_side(tmp_path):
    """Both windows differ in every figure: each lands in its own parameters. The
    drive is the one D_STEP out (the sink's ramp over C_z2 + C_p, read at the
    V->I's mean conductance, so within 25 %; the two differ 3x), the lag its
    mirror's."""
    p = servo_record(tmp_path)
    assert p["u_h"] == pytest.approx(WIN["h"][0], rel=2e-2)
    assert p["u_l"] == pytest.approx(-WIN["l"][0], rel=2e-2)
    for side in ("h", "l"):
        u_t, w, b, i_w, k_w, tau = WIN[side]
        assert p[f"u_w{side}"] == pytest.approx(w, rel=2e-2)
        assert p[f"b_w{side}"] == pytest.approx(b, rel=2e-2)
        at_step = i_w * float(extract.window_share(extract.D_STEP, u_t, w, b))
        assert p[f"i_w{side}"] == pytest.approx(at_step, rel=0.25)
        assert p[f"k_w{side}"] == pytest.approx(k_w, rel=1e-3)
        assert p[f"tau_w{side}"] == pytest.approx(tau, abs=0.03e-6)   # the record's 20 ns grid
    assert p["ramp_dn_ua_ms"] > 0 > p["ramp_up_ua_ms"]


def test_vi_law_through_its_conductance_at_10_ua(tmp_path):
    """k_vi = (g10^2 - g0^2) / (4 s): the law's conductance at the 10 uA point is
    g10, and the sink there is 10 uA."""
    p = servo_record(tmp_path)
    k = (G_VI10 ** 2 - VI[0] ** 2) / (4 * 10e-6)
    assert p["g_vi10"] == pytest.approx(G_VI10, rel=1e-3)
    assert p["k_vi"] == pytest.approx(k, rel=2e-3)
    a = (-VI[0] + math.sqrt(VI[0] ** 2 + 4 * k * 10e-6)) / (2 * k)
    assert VI[0] + 2 * k * a == pytest.approx(G_VI10, rel=2e-3)


@pytest.mark.parametrize("g10, taken, match", [(1.2e-5, 10e-6, "conductance falls"),
                                                (G_VI10, 8e-6, "did not settle")])
def test_vi_law_refuses_a_falling_conductance_or_an_unsettled_point(tmp_path, g10, taken, match):
    write_vi10(tmp_path, g10, taken)
    with pytest.raises(MeasError, match=match):
        extract.vi_law(str(tmp_path), {"g_vi": VI[0]})


def test_windows_swapped_are_an_error(tmp_path):
    write_ac(tmp_path / "amb_ac.txt", F_AMB, amb_ac())
    write_windows(tmp_path, swap=True)
    write_vi10(tmp_path)
    with pytest.raises(MeasError, match="no current at its far end"):
        extract.servo_params(str(tmp_path), SVO, {"c_in": 1.4e-12})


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


# ---- the records' comparison of the flicker case (model/records.py) -------------------

BENCH_PULSES = "0.5e-6@2.05e-3,0.1e-6@2.07e-3,0.3e-6@2.09e-3,1e-6@2.11e-3"


def flicker_case(d1_amp, d1_deg, zt_ohm, odd=None):
    """A record of the flicker bench's case: out steps by zt_ohm times each pulse
    (pulse `odd` by 0.03 dB more), d1 carries a 120 Hz sine of d1_amp."""
    t = np.arange(0, 18.7e-3, 0.1e-6)
    pulses = records.pulse_times(records.parse_pulses(BENCH_PULSES), 500e-6, 34)
    vout = np.full_like(t, 0.87)
    for k, (amp, t0) in enumerate(pulses):
        z = zt_ohm * (10 ** (0.03 / 20) if k == odd else 1)
        vout[(t > t0 + 0.1e-6) & (t < t0 + 1.2 * records.WIDTH)] += amp * z   # out lags the pulse
    d1 = 1.19 + d1_amp * np.sin(TWO_PI * 120 * t + math.radians(d1_deg))
    return {"time": t, "vout": vout, "d1": d1, "x": 0 * t}


def test_flicker_comparison_pulse_by_pulse_and_d1_at_120_hz():
    """The model's record with one pulse 0.03 dB high and d1's flicker 20 % low and
    10 deg late against the transistors': the greatest difference is that pulse's,
    the mean 0.03 dB over the 136 pulses, and d1's component -20 %, -10 deg."""
    tr = flicker_case(27.4e-3, 30, 1e5)
    m = flicker_case(21.92e-3, 20, 1e5, odd=41)
    fig = dict(records.compare_flicker(m, tr, BENCH_PULSES, 500e-6, 34))
    assert fig["rx_flicker_d1_fl_mv"] == pytest.approx(27.4, rel=1e-3)
    assert fig["flicker_bench_d1_fl_mv"] == pytest.approx(21.92, rel=1e-3)
    assert fig["flicker_bench_d1_fl_err_pct"] == pytest.approx(-20, abs=0.1)
    assert fig["flicker_bench_d1_fl_dph_deg"] == pytest.approx(-10, abs=0.1)
    assert fig["flicker_bench_dzt_max_db"] == pytest.approx(0.03, abs=1e-3)
    assert fig["flicker_bench_dzt_max_at_ms"] == pytest.approx(2.05 + 0.5 * 10 + 0.02, abs=1e-6)
    assert fig["flicker_bench_dzt_mean_db"] == pytest.approx(0.03 / 136, abs=1e-4)
    assert fig["rx_flicker_zt_min_dbohm"] == pytest.approx(100, abs=1e-3)


def test_flicker_component_refuses_pulses_locked_to_the_flicker():
    """Pulses every 10 ms meet one phase of a 100 Hz flicker: no component is read."""
    t = np.arange(0, 0.2, 1e-6)
    w = {"time": t, "d1": np.sin(TWO_PI * 100 * t)}
    pulses = [(0.5e-6, 0.05 + 0.01 * k) for k in range(10)]
    with pytest.raises(MeasError, match="too few phases"):
        records.flicker_component(w, pulses, 100.0)


# ---- the wire loads of the block decks ------------------------------------------------

def test_wire_loads_from_the_top_level():
    """The four estimated wire loads of spice/tia.spice, on the held core's ports."""
    lines = extract.wire_loads().splitlines()
    assert lines == ["Cw_in in 0 40f", "Cw_d1s d1 0 20f", "Cw_out1 o1 0 20f", "Cw_g2 g2 0 10f"]


def test_wire_loads_missing_is_an_error(tmp_path):
    top = tmp_path / "tia.spice"
    top.write_text("Cw_in in vss 40f\nCw_d1s d1s vss 20f\nCw_out1 out1 vss 20f\n")
    with pytest.raises(MeasError, match="no wire load Cw_g2"):
        extract.wire_loads(str(top))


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
