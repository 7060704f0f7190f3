"""Records of the model (outside CI: `make records`, recorded in doc/records.md).

A signoff command bench (recorded/tia_outside.toml, bench `records`): the model's
parameters come from the block simulations of model/extract.py at the corner,
then benches/model/record.spice runs the model under each stimulus:

- flicker120, flicker100: one second of 0.5 uA x 1 us pulses at 100 Hz on 10 uA
  of ambient with 1 uA peak of lamp flicker at 120 Hz, then at 100 Hz;
- flicker_bench: the transistors' flicker bench's own stimulus
  (benches/flicker_stimulus.inc), run on the model and, through the flicker
  bench's own deck (benches/flicker.spice), on the transistors: the two compared
  pulse by pulse, and by d1's flicker component before each pulse;
- linearity: 1 us pulses of 0.1 to 5 uA at zero ambient;
- ramp: ambient 0 -> 20 uA at 0.25 uA/ms with a pulse every 1 ms.

Prints, per record, the least and greatest pulse transimpedance, the excursions
of d1 and x and their least room to the model's soft limits (d1 between d1_lo and
d1_hi, x above x_lo), d1's component at the flicker frequency sampled before each
pulse (a sine fitted to those samples; not for the 100 Hz record, whose pulses
all meet one phase of its flicker), and for the linearity record each pulse's
transimpedance and the 1 dB point. For the flicker bench's case also the
transistors' figures (rx_flicker_*) and the model's differences from them:
per pulse (the greatest and the mean), and in d1's flicker component. Any
failed simulation or figure: nothing printed, non-zero.
"""
import math
import os

import numpy as np

from meas.flicker import span
from meas.lib import MeasError, about, least, mean_over, parse_pulses, peak_to_peak, \
    post_option, pulse_step, pulse_step_sloped, pulse_times, read, zt_dbohm, zt_signed_dbohm
from meas.linearity import compression_point
from model.extract import NOMINAL, ROOT, build_model, environment, fill, main, ngspice

WIDTH = 1e-6
# record: (stimulus, flicker Hz, transient, pulses as amplitude@first, period, count,
#          window for the excursions)
FLICKER_1S = ("benches/model/stim_flicker_1s.inc", "2u 1.05", "0.5e-6@50e-3", 10e-3, 100,
              (40e-3, 1.05))
RECORDS = {
    "flicker120": FLICKER_1S[:1] + ("120",) + FLICKER_1S[1:],
    "flicker100": FLICKER_1S[:1] + ("100",) + FLICKER_1S[1:],
    "ramp": ("benches/model/stim_ramp.inc", "0", "2u 101m", "0.5e-6@0.5e-3", 1e-3, 100,
             (1e-3, 101e-3)),
}
CONFIG = "signoff/tia.toml"


FLICKER_DECK = "benches/flicker.spice"
FLICKER_HZ = 120.0             # the flicker bench's lamp


def flicker_bench_record():
    """The transistors' flicker case: its stimulus, and the pulses, period, count and
    window that its post command in signoff/tia.toml reads, so that both read alike."""
    def opt(name):
        return post_option(CONFIG, "flicker", name)
    return ("benches/flicker_stimulus.inc", "0", "2u 18.7m", opt("--pulses"),
            float(opt("--period")), int(opt("--count")), span(opt("--window")))


# linearity: amplitudes (uA) and starts, as benches/model/stim_linearity.inc
LINEARITY = [(0.1, 0.1e-3), (0.5, 0.6e-3), (1, 1.1e-3), (1.5, 1.6e-3), (2, 2.1e-3),
             (2.5, 2.6e-3), (3, 3.1e-3), (4, 3.6e-3), (5, 4.1e-3)]


def run_record(run_dir, tokens, name, stim, fl_hz, tran):
    ngspice(run_dir, name, fill("benches/model/record.spice",
                                dict(tokens, STIM=stim, FLHZ=fl_hz, TRAN=tran, NAME=name)))
    return read(os.path.join(run_dir, f"{name}.txt"), ["time", "vout", "d1", "x"])


def rx_flicker(env):
    """The transistors' flicker case: the flicker bench's own deck with this
    corner's models and netlists, its record written into the run folder."""
    run_dir = env["SIGNOFF_DIR"]
    with open(os.path.join(ROOT, FLICKER_DECK)) as fh:
        text = fh.read()
    if text.count("wrdata flicker.txt ") != 1:
        raise MeasError(f"{FLICKER_DECK}: not one 'wrdata flicker.txt' line to redirect")
    text = text.replace("wrdata flicker.txt ", f"wrdata {run_dir}/rx_flicker.txt ")
    ngspice(run_dir, "rx_flicker", f"* {FLICKER_DECK} for model/records.py\n"
            f".include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n" + text)
    return read(os.path.join(run_dir, "rx_flicker.txt"), ["time", "vout", "d1", "x"])


def pulse_zt(w, pulses):
    """Each pulse's transimpedance, on a sloped local baseline as the flicker bench."""
    return np.array([zt_signed_dbohm(pulse_step_sloped(w["time"], w["vout"], t0, WIDTH), amp, 1)
                     for amp, t0 in pulses])


def flicker_component(w, pulses, f_hz):
    """d1's component at f_hz before each pulse: d1's mean over the 2 us before
    each pulse start (the pulse reader's baseline span), fitted by a sine at f_hz
    and a constant. Returns (amplitude, phase in deg). Samples that meet too few
    phases of f_hz (pulses locked to it) are an error."""
    ts = np.array([t0 for _, t0 in pulses])
    y = np.array([mean_over(w["time"], w["d1"], t0 - 2 * WIDTH, t0) for t0 in ts])
    a = np.column_stack([np.sin(2 * math.pi * f_hz * ts), np.cos(2 * math.pi * f_hz * ts),
                         np.ones_like(ts)])
    if np.linalg.cond(a) > 1e3:
        raise MeasError(f"the pulses meet too few phases of {f_hz:g} Hz to read d1's component")
    c = np.linalg.lstsq(a, y, rcond=None)[0]
    return float(np.hypot(c[0], c[1])), float(np.degrees(np.arctan2(c[1], c[0])))


def pulse_record(name, w, p, pulses_text, period, count, window, fl_hz=None):
    """Pulse transimpedance (sloped baseline, as the flicker bench), room and
    d1's flicker component before the pulses."""
    t = w["time"]
    pulses = pulse_times(parse_pulses(pulses_text), period, count)
    t1, t2 = window
    zt = pulse_zt(w, pulses)
    d1_room_lo = least(t, w["d1"] - (p["d1_lo"] - p["d10"]), t1, t2)
    d1_room_hi = least(t, (p["d1_hi"] - p["d10"]) - w["d1"], t1, t2)
    x_room = least(t, w["x"] - (p["x_lo"] - p["x0"]), t1, t2)
    return [(f"{name}_zt_min_dbohm", float(zt.min())), (f"{name}_zt_max_dbohm", float(zt.max())),
            (f"{name}_pulses", len(zt)),
            (f"{name}_d1_pp_mv", 1e3 * peak_to_peak(t, w["d1"], t1, t2)),
            (f"{name}_x_pp_mv", 1e3 * peak_to_peak(t, w["x"], t1, t2)),
            (f"{name}_d1_room_mv", 1e3 * min(d1_room_lo, d1_room_hi)),
            (f"{name}_x_room_mv", 1e3 * x_room)] + (
        [(f"{name}_d1_fl_mv", 1e3 * flicker_component(w, pulses, fl_hz)[0])] if fl_hz else [])


def compare_flicker(w_m, w_tr, pulses_text, period, count):
    """The flicker bench's case, model against transistors: each pulse's
    transimpedance (the greatest difference, when, and the mean) and d1's 120 Hz
    component before the pulses (amplitude on both, the model's error in %, and
    the phase difference)."""
    pulses = pulse_times(parse_pulses(pulses_text), period, count)
    with about("rx_flicker.txt"):
        zt_tr = pulse_zt(w_tr, pulses)
        amp_tr, ph_tr = flicker_component(w_tr, pulses, FLICKER_HZ)
    with about("flicker_bench.txt"):
        zt_m = pulse_zt(w_m, pulses)
        amp_m, ph_m = flicker_component(w_m, pulses, FLICKER_HZ)
    d = zt_m - zt_tr
    k = int(np.argmax(np.abs(d)))
    return [("rx_flicker_zt_min_dbohm", float(zt_tr.min())),
            ("rx_flicker_zt_max_dbohm", float(zt_tr.max())),
            ("flicker_bench_dzt_max_db", float(d[k])),
            ("flicker_bench_dzt_max_at_ms", 1e3 * pulses[k][1]),
            ("flicker_bench_dzt_max_ua", 1e6 * pulses[k][0]),
            ("flicker_bench_dzt_mean_db", float(d.mean())),
            ("flicker_bench_dzt_spread_db", float(d.max() - d.min())),
            ("rx_flicker_d1_fl_mv", 1e3 * amp_tr), ("flicker_bench_d1_fl_mv", 1e3 * amp_m),
            ("flicker_bench_d1_fl_err_pct", 100 * (amp_m / amp_tr - 1)),
            ("flicker_bench_d1_fl_dph_deg", (ph_m - ph_tr + 180) % 360 - 180)]


def records():
    env = environment()
    run_dir = env["SIGNOFF_DIR"]
    ps, tokens = build_model(env)
    p = ps[NOMINAL]                   # the records run at the nominal gain setting
    out = []
    bench_case = flicker_bench_record()
    for name, (stim, fl_hz, tran, pulses, period, count, window) in dict(
            RECORDS, flicker_bench=bench_case).items():
        w = run_record(run_dir, tokens, name, stim, fl_hz, tran)
        # d1's flicker component where the pulses meet its every phase
        fl = {"flicker120": 120.0, "flicker_bench": FLICKER_HZ}.get(name)
        with about(f"{name}.txt"):
            out += pulse_record(name, w, p, pulses, period, count, window, fl)
        if name == "flicker_bench":
            out += compare_flicker(w, rx_flicker(env), *bench_case[3:6])
    w = run_record(run_dir, tokens, "linearity", "benches/model/stim_linearity.inc", "0",
                   "20n 4.6m")
    with about("linearity.txt"):
        zt = [zt_dbohm(pulse_step(w["time"], w["vout"], t0, WIDTH), amp * 1e-6)
              for amp, t0 in LINEARITY]
    out += [(f"linearity_zt_{f'{amp:g}'.replace('.', 'p')}ua_dbohm", z)
            for (amp, _), z in zip(LINEARITY, zt)]
    point = compression_point([amp for amp, _ in LINEARITY], zt)
    if point is None:
        raise MeasError(f"linearity: no 1 dB point up to {LINEARITY[-1][0]} uA")
    out.append(("linearity_1db_ua", point[0]))
    return out


if __name__ == "__main__":
    main(records, "model.records")
