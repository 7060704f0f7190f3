"""The `model` bench: parameters of model/tia.va from block simulations at one
corner, the model against the transistors, and the closed-form figures.

Runs as a signoff command bench (`python3 -m model.extract`, from the
project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
SIGNOFF_VDD set). Five ngspice runs:

1. benches/model/rx.spice: the whole receiver (transistors) at the nominal gain
   setting: operating point, soft limits, Zt from 1 kHz to 1 GHz; then Zt near
   1 MHz at the settings compared (COMPARED).
2. benches/model/core.spice: the core alone at each gain setting, its ports held
   at the operating point: its admittances give the core's parameters at that
   setting (C1 with its switched sections, the follower with its switched
   series resistor);
   benches/model/blocks.spice: the other blocks alone, their ports held at the
   nominal operating point: admittances and stage gains;
   benches/model/window.spice: the servo's large-signal path (DC sweep and
   steps of d1 on amb_sink alone).
3. benches/model/model.spice: model/tia.va (compiled by OpenVAF into the run
   folder) with those parameters, one receiver at each setting on the same
   photodiode and load: Zt.

Prints zt_1meg_dbohm (the model at 1 MHz, nominal setting) and zt_err_db (model
minus transistors), the transistors' own figures (tr_zt_1meg_dbohm, tr_bw_mhz),
the model's Zt at each other setting (zt_<s>k_dbohm) and, at those compared,
its error (zt_err_<s>k_db) beside the transistors' (tr_zt_<s>k_dbohm), C1 at
each setting (c1_<s>k_pf), the closed-form figures (cf_*: eq. 1 and 2 of "A
design methodology for programmable-gain low-noise TIA in CMOS" with the loop's
poles, from the same operating-point gm, R and C) and the nominal parameters
(p_*). Any failed simulation, missing file or figure is an error: nothing is
printed and the exit is non-zero.
"""
import math
import os
import re
import subprocess
import sys
import warnings

import numpy as np
from scipy.optimize import least_squares
from scipy.special import expit

from meas.lib import MeasError, about, corner, db_at, read, read_complex, read_figures

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
F_LO, F_MID = 10e3, 1e6        # conductances at F_LO, capacitances at F_MID
F_PS = 1.0                     # the pseudo-resistor's conductance (g2 high-pass ~50 Hz)
F_A_MAX = 1e9                  # an OTA pole that the servo's band does not see
C_PD = 2e-12                   # the bench photodiode
TWO_PI = 2 * math.pi


# ---- running ngspice --------------------------------------------------------

def fill(template, values):
    """The text of a deck template with each @NAME@ replaced; every token must be known."""
    with open(os.path.join(ROOT, template)) as fh:
        text = fh.read()
    for name, value in values.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise MeasError(f"{template}: unknown token(s) {' '.join(sorted(set(left)))}")
    return text


def ngspice(run_dir, name, text):
    """Write run_dir/name.spice, run ngspice in batch from the project's root.

    A non-zero exit, or an error line in the log, is a MeasError naming the log."""
    deck = os.path.join(run_dir, f"{name}.spice")
    log = os.path.join(run_dir, f"{name}.log")
    with open(deck, "w") as fh:
        fh.write(text)
    with open(log, "w") as fh:
        rc = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, stdout=fh,
                            stderr=subprocess.STDOUT).returncode
    with open(log) as fh:
        bad = [ln.strip() for ln in fh if re.match(r"\s*(error|fatal)", ln, re.I)
               or "simulation(s) aborted" in ln or "cannot open" in ln.lower()]
    if rc != 0 or bad:
        raise MeasError(f"{log}: ngspice failed (exit {rc}){': ' + bad[0] if bad else ''}")


# ---- small-signal reading ------------------------------------------------------

def read_ac(path, names):
    """(frequency, [complex arrays]) from an ngspice `wrdata` of complex vectors.

    wrdata writes a complex vector as two columns under the same name (real,
    imaginary); each name must appear so exactly once, every row be complete and
    finite, and the frequencies rise."""
    try:
        with open(path) as fh:
            rows = [ln.split() for ln in fh if ln.strip()]
    except OSError as err:
        raise MeasError(f"{path}: cannot read ({err.strerror})") from None
    if len(rows) < 3 or rows[0][0] != "frequency":
        raise MeasError(f"{path}: no frequency column or fewer than two rows")
    head = rows[0]
    if any(len(r) != len(head) for r in rows[1:]):
        raise MeasError(f"{path}: rows do not match the header")
    try:
        data = np.array([[float(c) for c in r] for r in rows[1:]])
    except ValueError:
        raise MeasError(f"{path}: a non-numeric cell") from None
    if not np.all(np.isfinite(data)):
        raise MeasError(f"{path}: a NaN or infinite value")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasError(f"{path}: frequencies do not rise from above zero")
    out = []
    for name in names:
        cols = [k for k, h in enumerate(head) if h == name]
        if len(cols) != 2 or cols[1] != cols[0] + 1:
            raise MeasError(f"{path}: {name} is not one complex column pair")
        out.append(data[:, cols[0]] + 1j * data[:, cols[1]])
    return f, out


def sample(f, h, f0):
    """Complex h at f0, interpolated in log f on real and imaginary parts."""
    f = np.asarray(f, float)
    if not f[0] <= f0 <= f[-1]:
        raise MeasError(f"{f0:g} Hz is outside the data ({f[0]:g} to {f[-1]:g} Hz)")
    lf = np.log(f)
    return complex(np.interp(math.log(f0), lf, h.real), np.interp(math.log(f0), lf, h.imag))


def conductance(f, y, f0=F_LO):
    """Real part of an admittance at f0 (S)."""
    return sample(f, y, f0).real


def capacitance(f, y, f0=F_MID):
    """Imaginary part of an admittance over omega at f0 (F)."""
    return sample(f, y, f0).imag / (TWO_PI * f0)


def positive(params, names):
    """Every named parameter must be positive: a sign slip in a block reads here."""
    for name in names:
        if not params[name] > 0:
            raise MeasError(f"parameter {name} = {params[name]:.4g} is not positive")


def stage_fit(f, h, g_in, guess):
    """Fit h(f) = g_in (1 + s t_z) / (1 + s / w_a) * Z(f),
    Z = 1 / (g_o + s C_n + 1 / (R_z + 1 / (s C_z))).

    A transconductance g_in (signed), rolling off at its mirror's pole f_a, with
    the zero t_z of the feed-through of its output device's gate-drain
    capacitance (t_z < 0: in the right half-plane), into an integrating node:
    output conductance g_o, node capacitance C_n, series R_z C_z (the zero). Least
    squares on the log of the complex ratio over the sweep, from two starts of f_a
    (the better kept); returns (g_o, C_n, R_z, C_z, f_a, t_z) and the worst misfit
    in dB. A pole that the data does not need runs off to high frequency: it is
    held at F_A_MAX."""
    s = 1j * TWO_PI * np.asarray(f, float)

    def model(p):
        # logs held within +-250: no overflow wherever the solver's steps go
        g_o, c_n, r_z, c_z, tau_a = np.exp(np.clip(p[:5], -250, 250))
        return (g_in * (1 + s * p[5] * 1e-6) / (1 + s * tau_a)
                / (g_o + s * c_n + 1 / (r_z + 1 / (s * c_z))))

    def resid(p):
        d = np.log(model(p) / h)
        return np.concatenate([d.real, d.imag])

    fits = [least_squares(resid, np.append(np.log(guess[:4] + (1 / (TWO_PI * f_a),)), 0.0),
                          method="lm", xtol=1e-12, ftol=1e-12)
            for f_a in (guess[4], 100 * guess[4])]
    fit = min(fits, key=lambda r: r.cost)
    p = np.exp(np.clip(fit.x[:5], -250, 250))
    err_db = float(np.max(np.abs(20 * np.log10(np.abs(model(fit.x) / h)))))
    return tuple(p[:4]) + (min(1 / (TWO_PI * p[4]), F_A_MAX), fit.x[5] * 1e-6), err_db


# ---- parameters -------------------------------------------------------------------

# the gain settings (kOhm): thermometer pins gain1-gain4, none high 25 kOhm, all
# four 500; 100 kOhm is the locked rows' setting
SETTINGS = (25, 50, 100, 200, 500)
NOMINAL = 100
# the settings whose Zt the model bench compares with the transistors' (rx.spice
# runs an AC of each), beside the nominal one
COMPARED = (25, 500)
# the core's admittances at each setting: (name, port driven, held port whose
# source current is read), core.spice's copies Xk_<port>_<setting>k
CORE_Y = [("y_d1_in", "in", "vd1"), ("y_in_in", "in", "vin"), ("y_d1_d1", "d1", "vd1"),
          ("y_d1_g2", "g2", "vd1"), ("y_g2_g2", "g2", "vg2"), ("y_o1_g2", "g2", "vo1"),
          ("y_in_x", "x", "vin"), ("y_x_x", "x", "vx"), ("y_o1_x", "x", "vo1"),
          ("y_o1_o1", "o1", "vo1"), ("y_x_o1", "o1", "vx")]
CORE_PORTS = {"in": "op_in", "d1": "op_d1", "g2": "op_g2", "x": "op_x", "o1": "op_out1"}


# the core's ports where a gain pin switches something (C1's sections and their
# holds at x, the follower's series resistor between x and M2): driven at every
# setting; the others (in, d1) at the nominal one only, which saves twelve
# copies of the core
SWITCHED_PORTS = ("g2", "x")


def core_ports(setting):
    return CORE_PORTS if setting == NOMINAL else {q: CORE_PORTS[q] for q in SWITCHED_PORTS}


# the thermometer code: gain pin n is high from the setting GAIN_PINS[n] up
# (benches/common.inc drives the pins so, through Vgain1-Vgain4)
GAIN_PINS = {1: 50, 2: 100, 3: 200, 4: 500}


def setting_runs(run_dir, vdd):
    """rx.spice's runs of the settings compared: the gain pins' sources altered
    (no reset, so the deck is not read again) and Zt near 1 MHz."""
    lines = []
    for k in COMPARED:
        lines += [f"alter vgain{n} dc = {vdd if k >= at else 0}" for n, at in GAIN_PINS.items()]
        lines += ["ac dec 20 1e5 1e7", "let zt_re = real(v(out))", "let zt_im = imag(v(out))",
                  f"wrdata {run_dir}/rx_ac_{k}k.txt zt_re zt_im"]
    return "\n".join(lines)


def core_copies(run_dir):
    """core.spice's held cores at each setting, and the lines that write their
    admittances to core_y_<setting>k.txt. Every switched element of the core
    (C1's sections, the follower's series resistor) is read at its setting. The
    ports are held at the nominal setting's operating point: no DC crosses a
    switched element, and the receiver's operating point moves by 1.3 uV at x
    and 1 uV at out1 from 25 to 500 kOhm (tt, schematic core)."""
    inst, data = [], []
    held = " ".join(f"v_{port}={{{op}}}" for port, op in CORE_PORTS.items())
    for k in SETTINGS:
        ports = core_ports(k)
        inst += [f"Xk_{port}_{k}k vdd gb cas vx vxc core_held e_{port}=1 setting={k} {held}"
                 for port in ports]
        names = []
        for name, port, src in CORE_Y:
            if port in ports:
                data.append(f"let {name}_{k}k = -i(v.xk_{port}_{k}k.{src})")
                names.append(f"{name}_{k}k")
        data.append(f"wrdata {run_dir}/core_y_{k}k.txt " + " ".join(names))
    return "\n".join(inst), "\n".join(data)


def core_params(run_dir, ops, setting=NOMINAL):
    """The core's parameters at one gain setting, from its admittances there
    (core_y_<setting>k.txt; those driven from a port that nothing switches, the
    nominal setting's) and the operating point."""
    ys = {}
    for k, ports in ((NOMINAL, [q for q in CORE_PORTS if q not in core_ports(setting)]),
                     (setting, list(core_ports(setting)))):
        names = [name for name, port, _ in CORE_Y if port in ports]
        if names:
            f, got = read_ac(os.path.join(run_dir, f"core_y_{k}k.txt"), [f"{n}_{k}k" for n in names])
            ys.update(zip(names, got))
    (d1_in, in_in, d1_d1, d1_g2, g2_g2, o1_g2, in_x, x_x, o1_x, o1_o1, x_o1) = (
        ys[name] for name, _, _ in CORE_Y)
    p = {}
    p["c2f"] = -capacitance(f, in_x)                  # in <-> x coupling: C2
    p["cc"] = -capacitance(f, d1_g2)                  # d1 <-> g2 coupling: Cc
    p["gm1"] = conductance(f, d1_in)                  # in drives d1 down
    p["c_in"] = capacitance(f, in_in) - p["c2f"]      # C_gs1 and wiring
    p["g_d1"] = conductance(f, d1_d1)                 # R1 || M3 || cascode
    p["c_d1"] = capacitance(f, d1_d1) - p["cc"]       # own capacitance at d1
    p["c_g2"] = capacitance(f, g2_g2) - p["cc"]
    p["gm2"] = conductance(f, o1_g2)                  # follower: gate to drain current
    p["gms2"] = -conductance(f, o1_x)                 # source side (gm + gmb + gds)
    p["g_x"] = conductance(f, x_x) - p["gms2"]        # M5's cascoded output
    p["c1f"] = capacitance(f, x_x) - p["c2f"]         # C1 and x's own capacitance
    p["gds2"] = -conductance(f, x_o1)                 # out1 drives M2's drain into x
    p["g_r2"] = conductance(f, o1_o1) - p["gds2"]     # R2 alone
    p["c_o1"] = capacitance(f, o1_o1)
    positive(p, ["c2f", "cc", "gm1", "c_in", "g_d1", "c_d1", "gm2", "gms2", "c1f", "g_r2",
                 "c_o1", "gds2"])
    if p["g_x"] < 0:
        raise MeasError(f"x's own conductance {p['g_x']:.4g} S is negative")
    p["i20"] = (ops["vdd"] - ops["op_out1"]) * p["g_r2"]
    return p


def buf_bias_params(run_dir, p):
    f, (h_buf, y_buf, y_ps) = read_ac(os.path.join(run_dir, "buf_bias.txt"),
                                      ["h_buf", "y_buf", "y_ps"])
    p["a_buf"] = abs(sample(f, h_buf, F_LO))
    p["f_buf"] = corner(f, h_buf, F_LO, "high")
    p["c_buf"] = capacitance(f, y_buf)                # the buffer's input, its band limit too
    p["g_ps"] = conductance(f, y_ps, F_PS)
    p["c_ps"] = capacitance(f, y_ps)
    positive(p, ["a_buf", "f_buf", "g_ps"])


# each servo stage's sign: its phase at F_SIGN, where both integrators integrate
# (their leaks sit near 10 Hz: -90 deg less up to 75); a stage reading the
# opposite phase is inverted, anything between is no stage of this servo
F_SIGN = 10.0
FIT_MAX_DB = 1.0               # a stage fit that misses by more is an error
# (name, what the design's sign means, expected phase at F_SIGN, tolerance), deg
STAGES = {
    "div1": ("OTA1's error divider", "p - vt rises with d1", 0, 30),
    "ota1": ("OTA1", "v1 rises when d1 is above target", -90, 75),
    "div2": ("the follower and divider into OTA2", "t2 - r2 rises with v1", 0, 30),
    "ota2": ("OTA2", "v2 rises with v1", -90, 75),
    "vi": ("the V->I", "v2 up: less sink", 0, 60),
}


def stage_sign(f, h, key):
    """+1 where h's phase at F_SIGN lies within the tolerance of the stage's
    expected phase (STAGES), -1 where it lies within it of the opposite phase
    (the stage is inverted); any other phase is a MeasError. Returns (sign, deg)."""
    name, _, expect, tol = STAGES[key]
    deg = math.degrees(np.angle(sample(f, h, F_SIGN)))
    off = (deg - expect + 180) % 360 - 180
    if abs(off) <= tol:
        return 1, deg
    if abs(off) >= 180 - tol:
        return -1, deg
    raise MeasError(f"{name} reads {deg:.0f} deg at {F_SIGN:g} Hz: neither {expect} deg "
                    f"nor its opposite (within {tol} deg)")


def servo_signs(p):
    """Every stage of the servo must have the design's sign: a negative feedback
    loop needs each as STAGES says. An inverted stage is an error, not a model."""
    for key, (name, means, expect, _) in STAGES.items():
        if p[f"sign_{key}"] != 1:
            raise MeasError(f"servo sign: {name} reads {p[f'ph_{key}_deg']:.0f} deg at "
                            f"{F_SIGN:g} Hz, not {expect} deg ({means}): the stage is inverted")


def fitted_stage(f, h, g_in, guess, name):
    """stage_fit, with a misfit over FIT_MAX_DB an error."""
    params, err_db = stage_fit(f, h, g_in, guess)
    if not err_db <= FIT_MAX_DB:
        raise MeasError(f"{name}'s stage fit misses by {err_db:.2f} dB (at most {FIT_MAX_DB:g} dB)")
    return params, err_db


def servo_stages(run_dir, svo, p):
    """The servo's small-signal stages from amb_sink alone (d1s driven): each
    OTA from its own differential input, with its sign kept (the transconductance
    is the operating point's gm times the stage's sign at F_SIGN), the divider in
    front of it, and the V->I."""
    f, (h_p, h_vt, h_v1, h_t2, h_v2, g_s, y_b) = read_ac(
        os.path.join(run_dir, "amb_ac.txt"), ["h_p", "h_vt", "h_v1", "h_t2", "h_v2", "g_s", "y_b"])
    keep = f <= 1e5                                   # the servo's band; above it wiring
    p["g_b"] = conductance(f, y_b)                    # R_B and the sink's output
    p["c_b"] = capacitance(f, y_b)
    # OTA1 sees p - vt: d1s through Ra1 on Rb1, with vt itself moving through Rt
    e1 = h_p - h_vt
    h1 = h_v1 / e1
    h2 = h_v2 / h_t2
    h3 = -g_s / h_v2                                  # v2 up: less sink
    for key, h in (("div1", e1), ("ota1", h1), ("div2", h_t2 / h_v1), ("ota2", h2), ("vi", h3)):
        p[f"sign_{key}"], p[f"ph_{key}_deg"] = stage_sign(f, h, key)
    servo_signs(p)
    # the OTA pair's gm with its stage's sign; its tail is twice a side
    p["it1"] = 2 * svo["sv_id1"]
    g1 = p["sign_ota1"] * svo["sv_gm1"]
    (p["go1"], p["c_v1"], p["r_z1"], p["c_z1"], p["fa1"], p["tz1"]), p["fit1_db"] = fitted_stage(
        f[keep], h1[keep], g1, (1e-11, 1e-13, 1e6, 50e-12, 1e6), "OTA1")
    p["ga"] = g1 * sample(f, e1, F_SIGN).real         # per volt at d1
    p["it2"] = 2 * svo["sv_id2"]
    g2 = p["sign_ota2"] * svo["sv_gm2"]
    (p["go2"], p["c_p"], p["r_z2"], p["c_z2"], p["fa2"], p["tz2"]), p["fit2_db"] = fitted_stage(
        f[keep], h2[keep], g2, (1e-11, 1e-12, 2e6, 100e-12, 1e6), "OTA2")
    p["gb"] = g2 * sample(f, h_t2 / h_v1, F_SIGN).real  # per volt at v1
    p["g_vi"] = sample(f, h3, F_SIGN).real
    # the V->I's pole (C_q on the mirror's gate), from its phase at F_LO
    lag_deg = -math.degrees(np.angle(sample(f, h3, F_LO)))
    if not 0.5 < lag_deg < 60:
        raise MeasError(f"the V->I's phase at {F_LO:g} Hz is {-lag_deg:.3g} deg: no single pole")
    p["f_vi"] = F_LO / math.tan(math.radians(lag_deg))
    p["is0"] = svo["sv_is"]
    positive(p, ["it1", "it2", "g_b"])


I_AMB = 10e-6                  # blocks.spice's copy c: amb_sink at 10 uA of ambient


def vi_law(run_dir, p):
    """The V->I's square law, sink = is0 - g_vi q + k_vi q^2 for q = v2's fall,
    through its conductance at 10 uA of ambient (copy c of blocks.spice): with
    the conductance g0 at zero and g10 there, after a sink rise s = 10 uA,
    s = g0 a + k a^2 and g10 = g0 + 2 k a give k_vi = (g10^2 - g0^2) / (4 s)."""
    f, (h_v2, g_s) = read_ac(os.path.join(run_dir, "amb_ac10.txt"), ["h_v2_10", "g_s_10"])
    s10 = read_figures(os.path.join(run_dir, "blocks_op10.txt"), ["sv_in10"])["sv_in10"]
    # its leaky integrators settle a little short (at 9.9 uA at ss): the law takes s10 as found
    if not abs(s10 / I_AMB - 1) < 0.05:
        raise MeasError(f"amb_sink at 10 uA took {s10 * 1e6:.3g} uA at in: its servo did not settle")
    h = -g_s / h_v2
    if stage_sign(f, h, "vi")[0] != 1:
        raise MeasError("servo sign: the V->I at 10 uA is inverted")
    p["g_vi10"] = sample(f, h, F_SIGN).real
    p["k_vi"] = (p["g_vi10"] ** 2 - p["g_vi"] ** 2) / (4 * s10)
    if not p["k_vi"] >= 0:
        raise MeasError(f"the V->I's conductance falls from {p['g_vi'] * 1e6:.3g} uS at zero "
                        f"to {p['g_vi10'] * 1e6:.3g} uS at 10 uA: no square law holds it")


def servo_params(run_dir, svo, p):
    servo_stages(run_dir, svo, p)
    vi_law(run_dir, p)
    # windows: each diode's current against d1 (DC sweep), fitted by the model's shape
    wdc = read(os.path.join(run_dir, "amb_win_dc.txt"), ["v-sweep", "iwh", "iwl"])
    for side, sign, col, guess in (("h", 1, "iwh", svo["sv_vth"] - svo["sv_vt"]),
                                   ("l", -1, "iwl", svo["sv_vtl"] - svo["sv_vt"])):
        (p[f"u_{side}"], p[f"u_w{side}"], p[f"b_w{side}"]), p[f"fitw{side}"] = window_fit(
            sign * wdc["v-sweep"], np.abs(wdc[col]), sign * guess)
        p[f"u_{side}"] *= sign
    p["v_k"] = clamp_room(svo)
    window_drive(run_dir, p)
    positive(p, ["i_wh", "i_wl", "u_h", "u_wh", "u_wl", "v_k", "tau_wl", "tau_wh"])
    if not p["u_l"] < 0:
        raise MeasError(f"the lower window threshold {p['u_l']:.3g} V is not below the target")


# the window run (benches/model/window.spice): d1 steps D_STEP low at T_LOW and
# D_STEP high at T_HIGH; each window is read over its span, its lag from the end
# of its edge (T_EDGE, short against the lag)
D_STEP = 0.25
T_LOW, T_HIGH, T_END, T_EDGE = 20e-6, 520e-6, 620e-6, 10e-9
LOW_OPEN, HIGH_OPEN = (60e-6, 200e-6), (525e-6, 600e-6)
TICKS = [t + T_EDGE + 50e-9 * n for t in (T_LOW, T_HIGH) for n in range(61)]
WINDOW_RUN = {"DLOW": f"{D_STEP:g}", "DHIGH": f"{D_STEP:g}", "TLOW": f"{T_LOW:g}",
              "THIGH": f"{T_HIGH:g}", "TEND": f"{T_END:g}", "EDGE": f"{T_EDGE:g}",
              "TICKS": " ".join(f"{t:.9g} {n % 2}" for n, t in enumerate([0.0] + TICKS))}


def window_drive(run_dir, p):
    """Each window's drive from amb_sink alone with d1 held D_STEP out: the
    sink's ramp over C_z2 + C_p at the V->I's mean conductance (i_wl, i_wh),
    the part of its mirror's output that goes into v2 (k_wl, k_wh: the smaller
    of its two outputs over both), and each window's lag from its mirror's
    first response (the sink's own lags, the V->I's pole and v2's, are the
    model's already).

    The drive is the sink's at D_STEP, as the model was first tuned with: the
    drive of a fully open window (its mirror's output over the fitted share at
    D_STEP, 3.5x larger for the lower window at tt) makes the model's
    flicker-bench record swing between its windows after the 1 uA pulses, while
    the transistors' does not (doc/failures.md, 57)."""
    w = read(os.path.join(run_dir, "amb_win.txt"),
             ["time", "is_w", "v2_w", "iwh_c2", "iwh_v2", "iwl_c2", "iwl_v2"])
    t, i_s = w["time"], w["is_w"]
    for side, (t1, t2) in (("h", HIGH_OPEN), ("l", LOW_OPEN)):
        sel = (t >= t1) & (t <= t2)
        to_c2, to_v2 = (float(np.sum(np.abs(w[f"iw{side}_{n}"][sel]))) for n in ("c2", "v2"))
        if not to_c2 + to_v2 > 0:
            raise MeasError(f"amb_win.txt: the {side} window gives no current {D_STEP:g} V out")
        p[f"k_w{side}"] = to_v2 / (to_c2 + to_v2)
    ramp_dn = slope(t, i_s, *LOW_OPEN)                # d1 low: more sink
    # d1 high: less sink, until the sink has fallen to 30 % (at most the span's end)
    i_top = float(np.interp(T_HIGH, t, i_s))
    low = np.nonzero((t > HIGH_OPEN[0]) & (i_s < 0.3 * i_top))[0]
    t_end = min(HIGH_OPEN[1], float(t[low[0]])) if len(low) else HIGH_OPEN[1]
    if not i_top > 0 or float(np.interp(t_end, t, i_s)) >= i_top:
        raise MeasError("amb_win.txt: the sink did not ramp down after d1 stepped high")
    ramp_up = slope(t, i_s, HIGH_OPEN[0], t_end)
    # each window's drive: its ramp over C_z2 + C_p, at the V->I's mean conductance
    sel = (t >= LOW_OPEN[0]) & (t <= T_HIGH)
    dv = np.interp(T_LOW, t, w["v2_w"]) - w["v2_w"][sel]
    g_mean = p["g_vi"] + p["k_vi"] * float(np.max(dv))
    p["i_wl"] = abs(ramp_dn) * (p["c_z2"] + p["c_p"]) / g_mean
    p["i_wh"] = abs(ramp_up) * (p["c_z2"] + p["c_p"]) / g_mean
    p["ramp_dn_ua_ms"], p["ramp_up_ua_ms"] = 1e3 * ramp_dn, 1e3 * ramp_up
    for side, t_step in (("l", T_LOW), ("h", T_HIGH)):
        drive = np.abs(w[f"iw{side}_c2"]) + np.abs(w[f"iw{side}_v2"])
        p[f"tau_w{side}"] = lag(t, drive, t_step + T_EDGE, span=5e-6)


def clamp_room(svo):
    """c1's room, volts: the diodes Mk1 (c1 up, to vtq + V_th,k1) and Mk2 (c1
    down, to vtq - V_th,k2) clamp it about vtq; the model clamps both ways at the
    nearer of the two."""
    up = svo["sv_vtq"] + svo["sv_vthk1"] - svo["sv_c1"]
    down = svo["sv_c1"] - (svo["sv_vtq"] - svo["sv_vthk2"])
    return min(up, down)


def window_share(u, u_t, w, b):
    """A window's output, 0 to 1, against how far d1 is out (u, volts, positive
    outwards): its pair's share of the tail past the threshold u_t on the scale w,
    less the bleed b, rising from zero with zero slope (model/tia.va, dead())."""
    z = expit((u - u_t) / w) - b
    return np.where(z > 0, z * z / (np.abs(z) + 0.02), 0.0) * (1.02 - b) / (1 - b) ** 2


def window_fit(u, i, u_guess):
    """Fit window_share to a window diode's current i(u), both taken relative to
    their values at the sweep's far end; returns (u_t, w, b) and the worst misfit."""
    far = np.argmax(u)
    if not (np.all(np.diff(u) > 0) or np.all(np.diff(u) < 0)):
        raise MeasError("window sweep: d1 does not move one way")
    if not i[far] > 0:
        raise MeasError("window sweep: no current at its far end")
    share = i / i[far]

    def resid(p):
        ws = window_share(u, p[0], abs(p[1]), min(abs(p[2]), 0.9))
        return ws / max(ws[far], 1e-12) - share

    fit = least_squares(resid, [u_guess, 0.04, 0.3])
    u_t, w, b = fit.x[0], abs(fit.x[1]), min(abs(fit.x[2]), 0.9)
    return (u_t, w, b), float(np.max(np.abs(resid(fit.x))))


def lag(t, y, t_step, span=10e-6):
    """Time constant of a window's first response: the time from the step at
    t_step until y has made half its move over the next `span`, over ln 2."""
    y0, y1 = np.interp(t_step, t, y), np.interp(t_step + span, t, y)
    sel = (t >= t_step) & (t <= t_step + span)
    moved = np.abs(y[sel] - y0) >= 0.5 * abs(y1 - y0)
    if abs(y1 - y0) == 0 or not moved.any():
        raise MeasError(f"no response within {span:g} s of the step at {t_step:g} s")
    return float(t[sel][np.argmax(moved)] - t_step) / math.log(2)


def slope(t, y, t1, t2):
    sel = (t >= t1) & (t <= t2)
    if np.count_nonzero(sel) < 3:
        raise MeasError(f"fewer than 3 points in {t1:g}-{t2:g} s")
    return float(np.polyfit(t[sel], y[sel], 1)[0])


# ---- closed form -----------------------------------------------------------------

def closed_form(p, f):
    """Zt(f) from the operating-point gm, R and C alone (no simulation of the loop).

    Eq. 1 and 2 of "A design methodology for programmable-gain low-noise TIA in
    CMOS" (section 2): G = 1 + C1/C2, Zt = G * R2, times the loop's share
    eta = T / (1 + T), the out1 pole (R2, C_o1; M2's drain is degenerated by x
    and left out) and the buffer's gain and pole.
    T(s) = A(s) * k_cc * F(s) * beta: the amplifier A = gm1 / (g_d1 + s C_d1),
    Cc's coupling k_cc, the follower F = gm2 / (gms2 + g_x + s C_xe) into
    C_xe = C1 + C2 (1 - beta), and the capacitive feedback beta = C2 / (C2 + C_in,
    the photodiode's 2 pF included). The bias high-passes and the servo lie far
    below 1 MHz and are left out."""
    s = 1j * TWO_PI * np.asarray(f, float)
    q = loop_poles(p)
    t = q["t0"] / ((1 + s / (TWO_PI * q["f_d1"])) * (1 + s / (TWO_PI * q["f_x"])))
    out1 = 1 / (p["g_r2"] * (1 + s / (TWO_PI * q["f_o1"])))
    buf = p["a_buf"] / (1 + s / (TWO_PI * p["f_buf"]))
    return q["g"] * t / (1 + t) * out1 * buf, q["g"], t


def loop_poles(p):
    """The closed form's terms: G (eq. 1), the feedback beta, Cc's coupling k_cc,
    the loop gain T0 above the bias high-passes, the amplifier's pole at d1, the
    follower's into x and the out1 pole (Hz)."""
    beta = p["c2f"] / (p["c2f"] + p["c_in"] + C_PD)
    k_cc = p["cc"] / (p["cc"] + p["c_g2"])
    g_fol = p["gms2"] + p["g_x"]
    return {"g": 1 + p["c1f"] / p["c2f"], "beta": beta, "k_cc": k_cc,
            "t0": p["gm1"] / p["g_d1"] * k_cc * p["gm2"] / g_fol * beta,
            "f_d1": p["g_d1"] / (TWO_PI * (p["c_d1"] + k_cc * p["c_g2"])),
            "f_x": g_fol / (TWO_PI * (p["c1f"] + p["c2f"] * (1 - beta))),
            "f_o1": p["g_r2"] / (TWO_PI * p["c_o1"])}


# ---- the bench ---------------------------------------------------------------------

OPS = ["op_in", "op_d1", "op_g2", "op_x", "op_out1", "op_out", "op_gb", "op_cas", "op_vx",
       "op_vxc", "op_vbuf", "op_srv", "op_vg2", "op_ibn", "op_ibp", "op_en",
       "lim_d1_lo", "lim_d1_hi", "lim_x_lo"]
SERVO = ["sv_vt", "sv_vth", "sv_vtl", "sv_vtq", "sv_c1", "sv_v1", "sv_v2", "sv_is", "sv_gm1",
         "sv_id1", "sv_gm2", "sv_id2", "sv_vthk1", "sv_vthk2"]
# the module's parameters, written on its .model line
MODEL = ["in0", "d10", "x0", "out0", "i20", "is0", "gm1", "g_d1", "c_d1", "c_in",
         "c2f", "c1f", "cc", "c_g2", "g_ps", "gm2", "gms2", "gds2", "g_x", "g_r2", "c_o1", "a_buf",
         "f_buf", "g_b", "d1_lo", "d1_hi", "x_lo", "ga", "it1", "fa1", "tz1", "go1", "c_v1", "r_z1",
         "c_z1", "v_k", "gb", "it2", "fa2", "tz2", "go2", "r_z2", "c_z2", "c_p", "g_vi", "k_vi", "f_vi", "u_h", "u_l",
         "u_wh", "u_wl", "b_wh", "b_wl", "i_wh", "i_wl", "k_wh", "k_wl", "tau_wh", "tau_wl"]


def environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise MeasError(f"{key} is not set")
        env[key] = os.environ[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(env[key]):
            raise MeasError(f"{key}={env[key]}: no such file")
    return env


def model_card(p, name="rx"):
    """The .model line of tia_rx with every parameter of MODEL."""
    lines = [f".model {name} tia_rx"] + [f"+ {k}={p[k]:.9g}" for k in MODEL]
    return "\n".join(lines) + "\n"


def parameters(run_dir, ops, svo):
    """The model's parameters at each gain setting, {setting: parameters}: the
    buffer, the bias line at g2 and the servo once (none of their pins
    switches), the core at each setting; the operating point and the soft
    limits are the nominal setting's (see core_copies)."""
    shared = {}
    buf_bias_params(run_dir, shared)
    servo_params(run_dir, svo, shared)
    shared.update(in0=ops["op_in"], d10=ops["op_d1"], x0=ops["op_x"], out0=ops["op_out"],
                  d1_lo=ops["lim_d1_lo"], d1_hi=ops["lim_d1_hi"], x_lo=ops["lim_x_lo"])
    if not shared["d1_lo"] < shared["d10"] < shared["d1_hi"]:
        raise MeasError(f"d1 {shared['d10']:.3f} V is outside its room "
                        f"{shared['d1_lo']:.3f}-{shared['d1_hi']:.3f} V at the operating point")
    out = {}
    for k in SETTINGS:
        p = dict(shared, **core_params(run_dir, ops, k))
        p["c_o1"] += p["c_buf"]
        p["c_g2"] += p["c_ps"]
        p["c_in"] += p["c_b"]
        out[k] = p
    return out


# the estimated wire loads of spice/tia.spice on the core's ports, as the held
# core of core.spice names them (d1s is d1 through the servo's probe)
TOP = "spice/tia.spice"
WIRES = {"Cw_in": "in", "Cw_d1s": "d1", "Cw_out1": "o1", "Cw_g2": "g2"}


def wire_loads(path=os.path.join(ROOT, TOP)):
    """The wire loads of core.spice's held core: each of WIRES, with its value
    as the top level has it. A load that is not there is an error."""
    try:
        with open(path) as fh:
            found = {m.group(1): m.group(2) for m in
                     (re.match(r"\s*(Cw_\w+)\s+\S+\s+\S+\s+(\S+)\s*$", ln) for ln in fh) if m}
    except OSError as err:
        raise MeasError(f"{path}: cannot read ({err.strerror})") from None
    missing = [name for name in WIRES if name not in found]
    if missing:
        raise MeasError(f"{path}: no wire load {' '.join(missing)}")
    return "\n".join(f"{name} {port} 0 {found[name]}" for name, port in WIRES.items())


def build_model(env):
    """Block simulations at the corner of env, the parameters, the compiled model.

    Returns ({setting: parameters}, tokens for the deck templates with PARAMS and
    OSDI); PARAMS holds the .model card of each setting, `rx` the nominal one."""
    run_dir = env["SIGNOFF_DIR"]
    tokens = {"HEADER": env["SIGNOFF_HEADER"], "NETLIST": env["SIGNOFF_NETLIST"],
              "DIR": run_dir}
    ngspice(run_dir, "rx", fill("benches/model/rx.spice",
                                dict(tokens, SETTINGRUNS=setting_runs(run_dir, env["SIGNOFF_VDD"]))))
    ops = read_figures(os.path.join(run_dir, "rx_op.txt"), OPS)
    ops["vdd"] = float(env["SIGNOFF_VDD"])
    ops_inc = os.path.join(run_dir, "ops.inc")
    with open(ops_inc, "w") as fh:
        fh.write("* operating point of the whole receiver (rx.spice), for the block decks\n")
        fh.writelines(f".param {k}={v:.9g}\n" for k, v in ops.items() if k.startswith("op_"))
    cores, core_data = core_copies(run_dir)
    for deck in ("core", "blocks", "window"):
        ngspice(run_dir, deck, fill(f"benches/model/{deck}.spice",
                                    dict(tokens, OPS=ops_inc, WIRES=wire_loads(), CORES=cores,
                                         COREDATA=core_data, **WINDOW_RUN)))
    svo = read_figures(os.path.join(run_dir, "blocks_op.txt"), SERVO)
    ps = parameters(run_dir, ops, svo)

    osdi = os.path.join(run_dir, "tia.osdi")
    va = subprocess.run(["openvaf", os.path.join(ROOT, "model", "tia.va"), "-o", osdi],
                        capture_output=True, text=True)
    if va.returncode != 0 or not os.path.isfile(osdi):
        raise MeasError(f"openvaf failed (exit {va.returncode}): {va.stderr.strip()[-300:]}")
    card = os.path.join(run_dir, "model_params.inc")
    with open(card, "w") as fh:
        fh.write("* tia_rx parameters from the block simulations of this corner: rx at the\n"
                 "* nominal setting, rx_<setting>k at each\n")
        fh.write(f".param in0={ps[NOMINAL]['in0']:.9g}\n")
        fh.write(model_card(ps[NOMINAL]))
        for k in SETTINGS:
            fh.write(f".param in0_{k}k={ps[k]['in0']:.9g}\n")
            fh.write(model_card(ps[k], f"rx_{k}k"))
    return ps, dict(tokens, PARAMS=card, OSDI=osdi)


def receivers(run_dir):
    """model.spice's receivers, one at each setting (its own photodiode, AC
    photocurrent and ADC load), and the lines that write each one's Zt."""
    inst, data = [], []
    for k in SETTINGS:
        inst += [f"Iph_{k}k vdd pdj_{k}k dc 0 ac 1", f"Xpd_{k}k vdd in_{k}k pdj_{k}k photodiode",
                 f"N{k}k vdd 0 in_{k}k out_{k}k rx_{k}k", f"Cadc_{k}k out_{k}k 0 2p",
                 f".nodeset v(in_{k}k)={{in0_{k}k}} v(pdj_{k}k)={{in0_{k}k}}"]
        data += [f"let zt_{k}k_re = real(v(out_{k}k))", f"let zt_{k}k_im = imag(v(out_{k}k))"]
    data.append(f"wrdata {run_dir}/model_ac.txt " + " ".join(f"zt_{k}k_re zt_{k}k_im" for k in SETTINGS))
    return "\n".join(inst), "\n".join(data)


def bench():
    env = environment()
    run_dir = env["SIGNOFF_DIR"]
    ps, tokens = build_model(env)
    p = ps[NOMINAL]
    rx, rx_data = receivers(run_dir)
    ngspice(run_dir, "model", fill("benches/model/model.spice",
                                   dict(tokens, RECEIVERS=rx, ZTDATA=rx_data)))

    out = []
    path_tr = os.path.join(run_dir, "rx_ac.txt")
    path_m = os.path.join(run_dir, "model_ac.txt")
    f_tr, (zt_tr,) = read_complex(path_tr, "frequency", ["zt"])
    f_m, zt_ms = read_complex(path_m, "frequency", [f"zt_{k}k" for k in SETTINGS])
    zt_m = dict(zip(SETTINGS, zt_ms))
    with about(path_tr):
        tr_zt, tr_bw = db_at(f_tr, zt_tr, 1e6), corner(f_tr, zt_tr, 1e6, "high")
    with about(path_m):
        m_zt, m_bw = db_at(f_m, zt_m[NOMINAL], 1e6), corner(f_m, zt_m[NOMINAL], 1e6, "high")
    zt_cf, g, t = closed_form(p, f_tr)
    with about("closed form"):
        cf_zt, cf_bw = db_at(f_tr, zt_cf, 1e6), corner(f_tr, zt_cf, 1e6, "high")
    out += [("zt_1meg_dbohm", m_zt), ("zt_err_db", m_zt - tr_zt),
            ("bw_mhz", m_bw / 1e6), ("bw_err_pct", 100 * (m_bw / tr_bw - 1)),
            ("tr_zt_1meg_dbohm", tr_zt), ("tr_bw_mhz", tr_bw / 1e6),
            ("cf_zt_1meg_dbohm", cf_zt), ("cf_zt_err_db", cf_zt - tr_zt),
            ("cf_bw_mhz", cf_bw / 1e6), ("cf_bw_err_pct", 100 * (cf_bw / tr_bw - 1)),
            ("cf_gain", g), ("cf_t1meg", abs(sample(f_tr, t, 1e6)))]
    # the other settings: the model's Zt at 1 MHz, against the transistors' where compared
    for k in SETTINGS:
        if k == NOMINAL:
            continue
        with about(path_m):
            zk = db_at(f_m, zt_m[k], 1e6)
        out.append((f"zt_{k}k_dbohm", zk))
        if k in COMPARED:
            path = os.path.join(run_dir, f"rx_ac_{k}k.txt")
            f_k, (zt_k,) = read_complex(path, "frequency", ["zt"])
            with about(path):
                tk = db_at(f_k, zt_k, 1e6)
            out += [(f"tr_zt_{k}k_dbohm", tk), (f"zt_err_{k}k_db", zk - tk)]
    out += [(f"c1_{k}k_pf", 1e12 * ps[k]["c1f"]) for k in SETTINGS]
    q = loop_poles(p)
    out += [("cf_t0", q["t0"]), ("cf_beta", q["beta"]), ("cf_f_d1_mhz", q["f_d1"] / 1e6),
            ("cf_f_x_mhz", q["f_x"] / 1e6), ("cf_f_o1_mhz", q["f_o1"] / 1e6),
            ("cf_f_buf_mhz", p["f_buf"] / 1e6)]
    out += [(f"p_{k}", p[k]) for k in MODEL]
    out += [("fit_servo1_db", p["fit1_db"]), ("fit_servo2_db", p["fit2_db"]),
            ("fit_window_hi", p["fitwh"]), ("fit_window_lo", p["fitwl"]),
            ("win_ramp_dn_ua_ms", p["ramp_dn_ua_ms"]), ("win_ramp_up_ua_ms", p["ramp_up_ua_ms"]),
            ("vi_g10_us", 1e6 * p["g_vi10"])]
    return out


def main(compute, prog):
    """Print the figures of compute() as `name = value`; on any error print
    nothing, say why on stderr and exit non-zero. A numerical warning is an error
    (its text would otherwise reach the run's log beside the figures)."""
    warnings.simplefilter("error")
    try:
        figures = compute()
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasError(f"figure {name} is not finite ({value})")
    except (MeasError, ArithmeticError, RuntimeWarning) as err:
        sys.exit(f"{prog}: error: {err}")
    for name, value in figures:
        print(f"{name} = {value:.7g}")


if __name__ == "__main__":
    main(bench, "model.extract")
