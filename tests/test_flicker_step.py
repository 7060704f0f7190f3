"""Tests of the flicker and step measurements (meas/flicker.py, meas/step.py and the
parts of meas/lib.py they use), on synthetic records with known answers: pulses on
sloped and sinusoidal baselines, recoveries at known times, worst values placed first
and last, and refusal of missing, empty, garbled and incomplete files."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import lib  # noqa: E402
from test_meas import figures, post, spoil, write  # noqa: E402

W, TAU = 1e-6, 50e-9  # pulse width, edge time constant of the synthetic output


def grid(t_end, pulse_starts, seed, coarse=2e-6, fine=20e-9):
    """A time grid as a transient makes it: coarse steps, fine ones around each pulse,
    jittered with a fixed seed, and a point at each edge."""
    rng = np.random.default_rng(seed)
    base = np.arange(0, t_end, coarse)
    parts = [base + rng.uniform(-0.4, 0.4, len(base)) * coarse]
    for t0 in pulse_starts:
        parts.append(np.arange(t0 - 3e-6, t0 + 2e-6, fine) + rng.uniform(0, fine / 2))
        parts.append([t0, t0 + W])  # the edges are breakpoints
    t = np.unique(np.clip(np.concatenate(parts + [[0, t_end]]), 0, t_end))
    return t


def pulse_shape(t, t0, h):
    """h times a step rising with TAU at t0 and falling with TAU at t0 + W."""
    return h * ((1 - np.exp(-np.clip(t - t0, 0, None) / TAU))
                - (1 - np.exp(-np.clip(t - t0 - W, 0, None) / TAU)))


# ---- the library's new parts -------------------------------------------------------------

@pytest.mark.parametrize("height", [0.01, -0.01])
@pytest.mark.parametrize("slope", [3e3, -3e3])
def test_sloped_step_on_a_ramp(height, slope):
    """On a ramp the sloped baseline gives the step exactly; the flat one reads the ramp
    over 1.35 W as well (4 mV on 10 mV here)."""
    t0 = 20e-6
    t = grid(40e-6, [t0], 1)
    v = 0.9 + slope * t + pulse_shape(t, t0, height)
    assert lib.pulse_step_sloped(t, v, t0, W) == pytest.approx(height, rel=1e-4)
    assert lib.pulse_step(t, v, t0, W) == pytest.approx(height + slope * 1.35 * W, rel=1e-4)


def test_sloped_step_on_a_sine():
    """A 1 kHz sine of 0.5 V under 10 mV pulses at eight phases: each within 0.1 dB by
    the sloped baseline, while the flat baseline is off by more than 1 dB somewhere."""
    starts = [20e-6 + k * 125e-6 for k in range(8)]
    t = grid(1.05e-3, starts, 2)
    v = 0.9 + 0.5 * np.sin(2 * np.pi * 1e3 * t)
    for t0 in starts:
        v = v + pulse_shape(t, t0, 0.01)
    sloped = [lib.pulse_step_sloped(t, v, t0, W) for t0 in starts]
    flat = [lib.pulse_step(t, v, t0, W) for t0 in starts]
    assert np.all(np.abs(20 * np.log10(np.array(sloped) / 0.01)) < 0.1)
    assert np.max(np.abs(20 * np.log10(np.abs(flat) / 0.01))) > 1


def test_zt_signed():
    assert lib.zt_signed_dbohm(0.05, 0.5e-6, 1) == pytest.approx(100)
    assert lib.zt_signed_dbohm(-0.05, 0.5e-6, -1) == pytest.approx(100)
    assert lib.zt_signed_dbohm(-0.05, 0.5e-6, 1) == 0  # the wrong way
    assert lib.zt_signed_dbohm(0.0, 0.5e-6, 1) == 0  # no step
    assert lib.zt_signed_dbohm(0.1, 0.5e-6, 1) == pytest.approx(100 + 20 * math.log10(2))
    with pytest.raises(lib.MeasError):
        lib.zt_signed_dbohm(0.05, 0.5e-6, 0)


def test_pulse_times_and_parse():
    pattern = lib.parse_pulses("0.5e-6@1e-3,0.1e-6@1.02e-3")
    assert pattern == [(0.5e-6, 1e-3), (0.1e-6, 1.02e-3)]
    assert lib.pulse_times(pattern, 0.5e-3, 3) == [
        (0.5e-6, 1e-3), (0.1e-6, 1.02e-3), (0.5e-6, 1.5e-3), (0.1e-6, 1.52e-3),
        (0.5e-6, 2e-3), (0.1e-6, 2.02e-3)]
    for bad in ("0.5e-6@1e-3,2e-3", "x@1", ""):
        with pytest.raises(lib.MeasError):
            lib.parse_pulses(bad)


def test_least_and_peak_to_peak():
    t = np.linspace(0, 1e-3, 1001)
    y = np.where(t < 0.2e-3, -1.0, np.sin(2 * np.pi * 5e3 * t))  # a dip outside the window
    assert lib.least(t, y, 0.3e-3, 1e-3) == pytest.approx(-1, abs=1e-3)
    assert lib.least(t, y, 0.3e-3, 0.34e-3) > -1
    assert lib.peak_to_peak(t, y, 0.3e-3, 1e-3) == pytest.approx(2, abs=2e-3)
    with pytest.raises(lib.MeasError, match="outside the data"):
        lib.least(t, y, 0.5e-3, 2e-3)


def test_stays_within():
    te = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert lib.stays_within(te, np.array([0.0, 0, 0, 0, 0]), 0.05) == 0
    assert lib.stays_within(te, np.array([0.2, 0.1, 0.0, 0.2, 0.0]), 0.05) == pytest.approx(3.75)
    assert lib.stays_within(te, np.array([0.0, 0, 0, 0, 0.2]), 0.05) == 4  # out at the end


# ---- flicker --------------------------------------------------------------------------------

FL_PATTERN = [(0.5e-6, 1.05e-3), (0.1e-6, 1.07e-3), (0.3e-6, 1.09e-3), (1e-6, 1.11e-3)]
FL_PERIOD, FL_COUNT, FL_WINDOW = 250e-6, 8, (1e-3, 3e-3)
ROOMS = ["r_m1", "r_m4", "r_m3", "r_m2", "r_m5", "r_m5c"]


def flicker_args(sign=1):
    return ["flicker.txt", "--width", str(W), "--sign", str(sign), "--pulses",
            ",".join(f"{a}@{t0}" for a, t0 in FL_PATTERN), "--period", str(FL_PERIOD),
            "--count", str(FL_COUNT), "--window", f"{FL_WINDOW[0]}:{FL_WINDOW[1]}"]


def flicker_record(path, zt, sign=1, rooms=None):
    """out: 0.8 V + 0.5 V of 500 Hz (a steep baseline) + each pulse at its zt (ohm);
    d1 and x: 120 Hz sines of 0.4 and 0.3 V amplitude (pp 800 and 600 mV) with a spike
    of 2 V before the window; the rooms: 0.3 V less a dip of the given depth at the given
    time for each device (a deeper dip of 0.5 V at 0.5 ms, before the window, for all).
    Dips are 50 us wide."""
    pulses = lib.pulse_times(FL_PATTERN, FL_PERIOD, FL_COUNT)
    t = grid(3.1e-3, [t0 for _, t0 in pulses], 3)
    vout = 0.8 + 0.5 * np.sin(2 * np.pi * 500 * t)
    for (amp, t0), z in zip(pulses, zt):
        vout = vout + pulse_shape(t, t0, sign * amp * z)
    d1 = 1.2 + 0.4 * np.sin(2 * np.pi * 120 * t) + 2 * np.exp(-((t - 0.5e-3) / 5e-6) ** 2)
    x = 1.0 + 0.3 * np.cos(2 * np.pi * 120 * t) + 2 * np.exp(-((t - 0.5e-3) / 5e-6) ** 2)
    cols = [vout, d1, x]
    for name in ROOMS:
        depth, when = (rooms or {}).get(name, (0.0, 2e-3))
        cols.append(0.3 - depth * np.exp(-((t - when) / 50e-6) ** 2)
                    - 0.5 * np.exp(-((t - 0.5e-3) / 50e-6) ** 2))
    write(path, ["time", "vout", "d1", "x"] + ROOMS, t, *cols)
    return pulses


@pytest.mark.parametrize("order", ["low_first", "low_last"])
def test_flicker_cli(tmp_path, order):
    """Pulses on a steep sinusoidal baseline, all at 100 kOhm but one at 70 kOhm and one
    at 140 kOhm, placed first and last in turn; rooms whose least lies in different
    devices and at different times."""
    n = 4 * FL_COUNT
    zt = np.full(n, 1e5)
    lo, hi = (1, n - 2) if order == "low_first" else (n - 2, 1)
    zt[lo], zt[hi] = 0.7e5, 1.4e5
    rooms = ({"r_m3": (0.26, 1.5e-3), "r_m1": (0.2, 2.5e-3), "r_m5c": (0.25, 2.9e-3),
              "r_m2": (0.1, 1.2e-3)} if order == "low_first" else
             {"r_m4": (0.26, 2.9e-3), "r_m3": (0.2, 1.5e-3), "r_m5": (0.25, 1.2e-3),
              "r_m2": (0.1, 2.5e-3)})
    pulses = flicker_record(tmp_path / "flicker.txt", zt, rooms=rooms)
    figs = figures(post("flicker", tmp_path, *flicker_args()))
    assert figs["pulses"] == n
    assert figs["zt_min_dbohm"] == pytest.approx(20 * math.log10(0.7e5), abs=0.1)
    assert figs["zt_max_dbohm"] == pytest.approx(20 * math.log10(1.4e5), abs=0.1)
    assert figs["zt_min_at_ms"] == pytest.approx(1e3 * pulses[lo][1])
    assert figs["zt_max_at_ms"] == pytest.approx(1e3 * pulses[hi][1])
    assert figs["d1_room_mv"] == pytest.approx(40, abs=0.5)  # 0.3 - 0.26, not -0.2 outside
    assert figs["x_room_mv"] == pytest.approx(50, abs=0.5)
    want = {d: 300 - 1e3 * rooms.get(f"r_{d}", (0, 0))[0] for d in ("m1", "m4", "m3", "m2", "m5", "m5c")}
    for d, v in want.items():
        assert figs[f"room_{d}_mv"] == pytest.approx(v, abs=0.5)
    # pp inside the window only (the 2 V spike is before it); 2 ms of 120 Hz is a
    # quarter period: d1's sine runs from sin(0.75 rad) to sin(2.26 rad) through its top
    tw = np.linspace(*FL_WINDOW, 20001)
    d1w = 0.4 * np.sin(2 * np.pi * 120 * tw)
    xw = 0.3 * np.cos(2 * np.pi * 120 * tw)
    assert figs["d1_pp_mv"] == pytest.approx(1e3 * (d1w.max() - d1w.min()), abs=0.5)
    assert figs["x_pp_mv"] == pytest.approx(1e3 * (xw.max() - xw.min()), abs=0.5)


def test_flicker_wrong_sign(tmp_path):
    """The same record read with the opposite sign: every pulse the wrong way, 0 dBOhm;
    and a record whose pulses go the wrong way, read with the right sign: the same."""
    flicker_record(tmp_path / "flicker.txt", np.full(4 * FL_COUNT, 1e5))
    assert figures(post("flicker", tmp_path, *flicker_args(sign=-1)))["zt_max_dbohm"] == 0
    flicker_record(tmp_path / "flicker.txt", np.full(4 * FL_COUNT, 1e5), sign=-1)
    assert figures(post("flicker", tmp_path, *flicker_args(sign=1)))["zt_max_dbohm"] == 0
    assert figures(post("flicker", tmp_path, *flicker_args(sign=-1)))["zt_min_dbohm"] == \
        pytest.approx(100, abs=0.1)


def test_flicker_pulses_outside_window(tmp_path):
    flicker_record(tmp_path / "flicker.txt", np.full(4 * FL_COUNT, 1e5))
    args = flicker_args()
    args[args.index("--window") + 1] = "1.2e-3:3e-3"
    out = post("flicker", tmp_path, *args)
    assert out.returncode != 0 and out.stdout == "" and "do not fit" in out.stderr


# ---- step -----------------------------------------------------------------------------------

P, FIRST, AMP = 100e-6, 50e-6, 0.5e-6
D1_SET = {"0u": 1.23, "20u": 1.15}


def d1_settled(t, level):
    """d1 in the settled state: its level, pulled down 0.1 V during each pulse and back
    with 20 us after it (more than the 50 mV tolerance, so it must be compared phase by
    phase)."""
    phase = np.mod(t - FIRST, P)
    return level - 0.1 * np.where(phase < W, phase / W, np.exp(-(phase - W) / 20e-6))


def step_run(path, t_end, segments, isink, seed, zt_of=None, d1_extra=None, sign=1):
    """A run with a pulse every P from FIRST. segments: [(t_from, level)] of d1's
    settled level; zt_of(t0) gives each pulse's transimpedance (default 100 kOhm);
    d1_extra(t) adds to d1; out has a decaying ramp under the pulses."""
    starts = list(np.arange(FIRST, t_end - 2e-6, P))
    t = grid(t_end, starts, seed)
    level = np.zeros_like(t)
    for t_from, lv in segments:
        level[t >= t_from] = lv
    d1 = d1_settled(t, level) + (d1_extra(t) if d1_extra else 0)
    vout = 0.8 + 0.2 * np.exp(-t / 1e-3)
    for t0 in starts:
        vout = vout + pulse_shape(t, t0, sign * AMP * (zt_of(t0) if zt_of else 1e5))
    write(path, ["time", "vout", "d1", "isink"], t, vout, d1, isink(t))


def step_dc(path, dc0=D1_SET["0u"], dc20=D1_SET["20u"]):
    path.write_text(f"d1_dc0_v = {dc0}\nd1_dc20_v = {dc20}\n")


def step_args(*plateaus, peaks=("sink_peak=amb.txt",)):
    args = ["--amp", str(AMP), "--width", str(W), "--sign", "1", "--period", str(P),
            "--first", str(FIRST), "--dc", "dc.txt",
            "--settled", "0u=ref0.txt:0.5e-3:d1_dc0_v", "--settled", "20u=ref20.txt:0.5e-3:d1_dc20_v"]
    for p in plateaus:
        args += ["--plateau", p]
    for p in peaks:
        args += ["--peak", p]
    return args


def step_refs(d):
    """Settled runs at 0 and 20 uA. d1 starts at t = 0, 50 us after a pulse's phase,
    where the pull is 9 mV: within 10 mV of the DC level."""
    step_run(d / "ref0.txt", 0.5e-3, [(0, D1_SET["0u"])], lambda t: 0 * t, 10)
    step_run(d / "ref20.txt", 0.5e-3, [(0, D1_SET["20u"])], lambda t: 0 * t + 20e-6, 11)
    step_dc(d / "dc.txt")


TA, TB = 0.6e-3, 3.5e-3


def tau_cross(amplitude, tau, tol=0.05):
    return tau * math.log(amplitude / tol)


@pytest.mark.parametrize("which", ["d1_last", "zt_last"])
def test_step_recovery_known(tmp_path, which):
    """A plateau from TA whose d1 starts 0.2 V off and returns with tau, and whose pulses
    start 50 % low and return with tau_z. The figure is whichever criterion is met later:
    d1 at TA + tau ln 4, or the end of the last pulse more than 1 dB low."""
    step_refs(tmp_path)
    tau, tau_z = (250e-6, 100e-6) if which == "d1_last" else (100e-6, 250e-6)
    extra = lambda t: np.where(t >= TA, 0.2 * np.exp(-(t - TA) / tau), 0)
    zt_of = lambda t0: 1e5 * (1 - 0.5 * math.exp(-(t0 - TA) / tau_z)) if t0 > TA else 1e5
    step_run(tmp_path / "amb.txt", TB, [(0, D1_SET["20u"])], lambda t: 0 * t, 12,
             zt_of=zt_of, d1_extra=extra)
    figs = figures(post("step", tmp_path, *step_args(f"up={'amb.txt'}:{TA}:{TB}:20u")))
    t_d1 = tau_cross(0.2, tau)
    starts = np.arange(FIRST, TB, P)
    low = [t0 for t0 in starts if t0 > TA + 2 * W and
           abs(20 * math.log10(1 - 0.5 * math.exp(-(t0 - TA) / tau_z))) > 1]
    t_zt = low[-1] + W - TA
    want = max(t_d1, t_zt)
    assert (t_d1 > t_zt) == (which == "d1_last")
    assert figs["up_ms"] == pytest.approx(1e3 * want, abs=0.005)
    assert figs["up_zt_dbohm"] == pytest.approx(100, abs=0.05)
    assert figs["up_d1_end_mv"] < 2


def test_step_settled_from_the_start(tmp_path):
    """A plateau already in its settled state reads 0 (not a missing value), even though
    d1 swings 100 mV with each pulse."""
    step_refs(tmp_path)
    step_run(tmp_path / "amb.txt", TB, [(0, D1_SET["20u"])], lambda t: 0 * t, 13)
    figs = figures(post("step", tmp_path, *step_args(f"up=amb.txt:{TA}:{TB}:20u")))
    assert figs["up_ms"] == 0


@pytest.mark.parametrize("fault", ["d1_stuck", "dead_pulses", "still_drifting", "wrong_state"])
def test_step_never_recovers(tmp_path, fault):
    """A plateau that never recovers reads its length, TB - TA = 2.9 ms: d1 stuck 0.2 V
    off its settled state with good pulses; pulses that read nothing (all alike) with d1
    settled; pulses still drifting through the last five; d1 settled in the other
    ambient's state (0.08 V off)."""
    step_refs(tmp_path)
    kw, segs, key = {}, [(0, D1_SET["20u"])], "20u"
    if fault == "d1_stuck":
        kw["d1_extra"] = lambda t: np.where(t >= TA, 0.2, 0)
    elif fault == "dead_pulses":
        kw["zt_of"] = lambda t0: 0.0 if t0 > TA else 1e5
    elif fault == "still_drifting":
        kw["zt_of"] = lambda t0: 1e5 * (1 - 0.5 * math.exp(-(t0 - TA) / 2e-3)) if t0 > TA else 1e5
    else:
        segs = [(0, D1_SET["0u"])]
    step_run(tmp_path / "amb.txt", TB, segs, lambda t: 0 * t, 14, **kw)
    figs = figures(post("step", tmp_path, *step_args(f"up=amb.txt:{TA}:{TB}:{key}")))
    assert figs["up_ms"] == pytest.approx(1e3 * (TB - TA))


def test_step_wrong_sign_never_recovers(tmp_path):
    step_refs(tmp_path)
    step_run(tmp_path / "amb.txt", TB, [(0, D1_SET["20u"])], lambda t: 0 * t, 15, sign=-1)
    figs = figures(post("step", tmp_path, *step_args(f"up=amb.txt:{TA}:{TB}:20u")))
    assert figs["up_ms"] == pytest.approx(1e3 * (TB - TA))
    assert figs["up_zt_dbohm"] == 0


def test_step_two_plateaus_and_edges(tmp_path):
    """0 -> 20 -> 0 uA: up recovers at 0.3 ms, down at 0.6 ms (d1 with tau ln 4); each
    plateau is timed from its own edge's end, so the up figure measured from the up
    edge's start would be 0.1 ms longer."""
    step_refs(tmp_path)
    td_a, td_b = 3.6e-3, 6.5e-3
    tau_up, tau_dn = 0.3e-3 / math.log(4), 0.6e-3 / math.log(4)
    extra = lambda t: (np.where((t >= TA) & (t < TB), 0.2 * np.exp(-(t - TA) / tau_up), 0)
                       + np.where(t >= td_a, -0.2 * np.exp(-(t - td_a) / tau_dn), 0))
    sink = lambda t: 20e-6 * np.clip((t - 0.5e-3) / 0.1e-3, 0, 1) * np.clip((td_a - t) / 0.1e-3, 0, 1) \
        + 3e-6 * np.exp(-((t - 0.7e-3) / 20e-6) ** 2)
    step_run(tmp_path / "amb.txt", td_b, [(0, D1_SET["0u"]), (0.5e-3, D1_SET["20u"]), (3.5e-3, D1_SET["0u"])],
             sink, 16, d1_extra=extra)
    figs = figures(post("step", tmp_path, *step_args(f"recovery_up=amb.txt:{TA}:{TB}:20u",
                                                     f"recovery_down=amb.txt:{td_a}:{td_b}:0u")))
    assert figs["recovery_up_ms"] == pytest.approx(0.3, abs=0.005)
    assert figs["recovery_down_ms"] == pytest.approx(0.6, abs=0.005)
    assert figs["sink_peak_ua"] == pytest.approx(23, abs=0.01)


@pytest.mark.parametrize("order", ["early", "late"])
def test_step_sink_peak(tmp_path, order):
    """Two sink peaks of 21 and 24 uA in both orders: the greater is the figure."""
    step_refs(tmp_path)
    a, b = (21e-6, 24e-6) if order == "early" else (24e-6, 21e-6)
    sink = lambda t: a * np.exp(-((t - 1e-3) / 30e-6) ** 2) + b * np.exp(-((t - 3e-3) / 30e-6) ** 2)
    step_run(tmp_path / "amb.txt", TB, [(0, D1_SET["20u"])], sink, 17)
    figs = figures(post("step", tmp_path, *step_args(f"up=amb.txt:{TA}:{TB}:20u")))
    assert figs["sink_peak_ua"] == pytest.approx(24, abs=0.01)


def test_step_refuses_a_settled_run_off_its_dc_point(tmp_path):
    """A settled run that did not begin at d1's solved DC level (20 mV off) is refused."""
    step_refs(tmp_path)
    step_dc(tmp_path / "dc.txt", dc20=D1_SET["20u"] + 0.02)
    step_run(tmp_path / "amb.txt", TB, [(0, D1_SET["20u"])], lambda t: 0 * t, 18)
    out = post("step", tmp_path, *step_args(f"up=amb.txt:{TA}:{TB}:20u"))
    assert out.returncode != 0 and out.stdout == ""
    assert "ref20.txt" in out.stderr and "another operating point" in out.stderr


@pytest.mark.parametrize("plateau, expect", [
    (f"up=amb.txt:{TB}:{TA}:20u", "empty"),
    (f"up=amb.txt:{TA}:{TB}:5u", "no settled state"),
    (f"up=amb.txt:{TA}:0.9e-3:20u", "need 5"),
    (f"up=amb.txt:{TA}:{TB}", "is not NAME="),
    (f"up=amb.txt:{TA}:{TB}:20u:x", "is not NAME=")])
def test_step_refuses_bad_plateau(tmp_path, plateau, expect):
    step_refs(tmp_path)
    step_run(tmp_path / "amb.txt", TB, [(0, D1_SET["20u"])], lambda t: 0 * t, 19)
    out = post("step", tmp_path, *step_args(plateau))
    assert out.returncode != 0 and out.stdout == "" and expect in out.stderr


# ---- refusals: missing, empty, garbled, incomplete files ---------------------------------------

def good_set(module, d):
    """A valid set of inputs; returns (arguments, {fault kind: (file to spoil, case prefix)})."""
    if module == "flicker":
        flicker_record(d / "flicker.txt", np.full(4 * FL_COUNT, 1e5))
        return flicker_args(), [("flicker.txt", "flicker")]
    step_refs(d)
    step_run(d / "amb.txt", TB, [(0, D1_SET["20u"])], lambda t: 0 * t, 20)
    return step_args(f"up=amb.txt:{TA}:{TB}:20u"), [
        ("amb.txt", "step"), ("ref0.txt", "step"), ("dc.txt", "step_dc")]


@pytest.mark.parametrize("fault", ["missing", "empty", "garbled", "nocol"])
@pytest.mark.parametrize("module", ["flicker", "step"])
def test_refuses_bad_file(tmp_path, module, fault):
    args, targets = good_set(module, tmp_path)
    assert post(module, tmp_path, *args).returncode == 0  # the set is good before spoiling
    for target, case in targets:
        keep = (tmp_path / target).read_bytes()
        path = tmp_path / target
        spoil(path, fault, case)
        out = post(module, tmp_path, *args)
        assert out.returncode != 0, (target, fault)
        assert out.stdout == ""
        assert target in out.stderr and len(out.stderr.strip().splitlines()) == 1, out.stderr
        expect = {"missing": "No such file", "empty": "empty file",
                  "garbled": "non-numeric cell" if case != "step_dc" else "not `name = number`",
                  "nocol": "missing" if case != "step_dc" else "no d1_dc20_v"}[fault]
        assert expect in out.stderr, out.stderr
        path.write_bytes(keep)
