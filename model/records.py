"""Records of the model (outside CI: `make records`, recorded in doc/records.md).

A signoff command bench (recorded/tia_outside.toml, bench `records`): the model's
parameters come from the block simulations of model/extract.py at the corner,
then benches/model/record.spice runs the model under each stimulus:

- flicker120, flicker100: one second of 0.5 uA x 1 us pulses at 100 Hz on 10 uA
  of ambient with 1 uA peak of lamp flicker at 120 Hz, then at 100 Hz;
- flicker_bench: the transistors' flicker bench's own stimulus
  (benches/flicker_stimulus.inc), for the comparison with that bench;
- linearity: 1 us pulses of 0.1 to 5 uA at zero ambient;
- ramp: ambient 0 -> 20 uA at 0.25 uA/ms with a pulse every 1 ms.

Prints, per record, the least and greatest pulse transimpedance, the excursions
of d1 and x and their least room to the model's soft limits (d1 between d1_lo and
d1_hi, x above x_lo), and for the linearity record each pulse's transimpedance
and the 1 dB point. Any failed simulation or figure: nothing printed, non-zero.
"""
import os

import numpy as np

from meas.flicker import span
from meas.lib import MeasError, about, least, parse_pulses, peak_to_peak, post_option, \
    pulse_step, pulse_step_sloped, pulse_times, read, zt_dbohm, zt_signed_dbohm
from meas.linearity import compression_point
from model.extract import build_model, environment, fill, main, ngspice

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


def pulse_record(name, w, p, pulses_text, period, count, window):
    """Pulse transimpedance (sloped baseline, as the flicker bench) and room."""
    t = w["time"]
    pulses = pulse_times(parse_pulses(pulses_text), period, count)
    t1, t2 = window
    zt = np.array([zt_signed_dbohm(pulse_step_sloped(t, w["vout"], t0, WIDTH), amp, 1)
                   for amp, t0 in pulses])
    d1_room_lo = least(t, w["d1"] - (p["d1_lo"] - p["d10"]), t1, t2)
    d1_room_hi = least(t, (p["d1_hi"] - p["d10"]) - w["d1"], t1, t2)
    x_room = least(t, w["x"] - (p["x_lo"] - p["x0"]), t1, t2)
    return [(f"{name}_zt_min_dbohm", float(zt.min())), (f"{name}_zt_max_dbohm", float(zt.max())),
            (f"{name}_pulses", len(zt)),
            (f"{name}_d1_pp_mv", 1e3 * peak_to_peak(t, w["d1"], t1, t2)),
            (f"{name}_x_pp_mv", 1e3 * peak_to_peak(t, w["x"], t1, t2)),
            (f"{name}_d1_room_mv", 1e3 * min(d1_room_lo, d1_room_hi)),
            (f"{name}_x_room_mv", 1e3 * x_room)]


def records():
    env = environment()
    run_dir = env["SIGNOFF_DIR"]
    p, tokens = build_model(env)
    out = []
    for name, (stim, fl_hz, tran, pulses, period, count, window) in dict(
            RECORDS, flicker_bench=flicker_bench_record()).items():
        w = run_record(run_dir, tokens, name, stim, fl_hz, tran)
        with about(f"{name}.txt"):
            out += pulse_record(name, w, p, pulses, period, count, window)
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
    out.append(("linearity_1db_ua", point))
    return out


if __name__ == "__main__":
    main(records, "model.records")
