"""Tests of the linearity and overload post modules on synthetic pulse records."""
import math

import numpy as np
import pytest

from test_meas import figures, post, pulse_record, uneven_time, write

AMPS = ["0.1", "0.5", "1", "2", "4"]


def lin_files(d, zt_db, sign=1):
    """One pulse file per amplitude, pulse at 2 us, with the given transimpedance."""
    t = uneven_time(4e-6, 8000, 5)
    for text, z in zip(AMPS, zt_db):
        height = sign * float(text) * 1e-6 * 10 ** (z / 20)
        write(d / f"lin_{text}.txt", ["time", "vout"], t, pulse_record(t, [(height, 2e-6)], slope=0))


def lin_post(d, amps=",".join(AMPS)):
    return post("linearity", d, "--amps", amps, "--t0", "2e-6", "--width", "1e-6")


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_compression(tmp_path, sign):
    # falls 0.5 dB at 1 uA and 1.5 dB at 2 uA: 1 dB at 1.5 uA
    zt = [100.0, 100.0, 99.5, 98.5, 95.0]
    lin_files(tmp_path, zt, sign)
    figs = figures(lin_post(tmp_path))
    assert figs["lin_1db_ua"] == pytest.approx(1.5, abs=0.01)
    assert figs["lin_1db_sign"] == -1
    assert "lin_1db_beyond_ua" not in figs
    for text, z in zip(AMPS, zt):
        assert figs[f"zt_{text.replace('.', 'p')}ua_dbohm"] == pytest.approx(z, abs=0.01)


def test_linearity_first_crossing(tmp_path):
    # past 1 dB at 1 uA, back within it at 2 uA: the first crossing counts
    zt = [100.0, 99.8, 98.8, 99.5, 95.0]
    lin_files(tmp_path, zt)
    assert figures(lin_post(tmp_path))["lin_1db_ua"] == pytest.approx(0.5 + 0.8 / 1.0 * 0.5, abs=0.01)


def test_linearity_expansion(tmp_path):
    # rises 0.5 dB at 1 uA and 2 dB at 2 uA: 1 dB up at 1.33 uA
    lin_files(tmp_path, [100.0, 100.0, 100.5, 102.0, 95.0])
    figs = figures(lin_post(tmp_path))
    assert figs["lin_1db_ua"] == pytest.approx(1 + 0.5 / 1.5, abs=0.01)
    assert figs["lin_1db_sign"] == 1


def test_linearity_scale(tmp_path):
    # pulses twice the listed amplitudes: the same records read 6.02 dB lower and the
    # compression point lies at twice the listed amplitude
    zt = [100.0, 100.0, 99.5, 98.5, 95.0]
    lin_files(tmp_path, zt)
    figs = figures(post("linearity", tmp_path, "--amps", ",".join(AMPS), "--t0", "2e-6", "--width", "1e-6",
                        "--scale", "2"))
    assert figs["lin_1db_ua"] == pytest.approx(3.0, abs=0.02)
    assert figs["zt_0p1ua_dbohm"] == pytest.approx(100.0 - 20 * math.log10(2), abs=0.01)


def test_linearity_not_reached(tmp_path):
    lin_files(tmp_path, [100.0, 100.1, 100.0, 99.6, 99.2])
    figs = figures(lin_post(tmp_path))
    assert "lin_1db_ua" not in figs
    assert figs["lin_1db_beyond_ua"] == 4


@pytest.mark.parametrize("amps", ["0.1,0.5,1,2,x", "0.1,1,0.5,2,4", "0.1", "0,0.5,1,2,4"])
def test_linearity_bad_amps(tmp_path, amps):
    lin_files(tmp_path, [100.0] * 5)
    out = lin_post(tmp_path, amps)
    assert out.returncode != 0 and out.stdout == ""
    assert len(out.stderr.strip().splitlines()) == 1, out.stderr


def test_linearity_missing_file(tmp_path):
    lin_files(tmp_path, [100.0] * 5)
    (tmp_path / "lin_2.txt").unlink()
    out = lin_post(tmp_path)
    assert out.returncode != 0 and out.stdout == ""
    assert "lin_2.txt" in out.stderr and "No such file" in out.stderr


H = 0.05  # baseline probe step (V)
END, FIRST, PITCH = 26e-6, 45e-6, 20e-6


def overload_file(d, errors, shift=0.0, name="ov.txt"):
    """Baseline probe at 5 us, an overload pulse at 25 us, probes from FIRST with the
    given relative errors; out sits `shift` above its idle level from END to 35 us."""
    n = len(errors)
    t_end = FIRST + n * PITCH
    t = uneven_time(t_end, 2000 * n + 20000, 6)
    pulses = [(H, 5e-6), (1.0, 25e-6)] + [(H * (1 + e), FIRST + k * PITCH) for k, e in enumerate(errors)]
    v = pulse_record(t, pulses, slope=0) + shift * ((t >= END) & (t < 35e-6))
    write(d / name, ["time", "vout"], t, v)


def ov_post(d, *runs):
    return post("overload", d, "--base", "5e-6", "--width", "1e-6", "--pitch", str(PITCH), *runs)


def test_overload_recovery(tmp_path):
    overload_file(tmp_path, [0.4, 0.05, 0.008, 0.005, -0.002, 0.001], shift=0.1)
    figs = figures(ov_post(tmp_path, f"a:ov.txt:{END}:{FIRST}"))
    assert figs["rec_a_us"] == pytest.approx((FIRST + 2 * PITCH - END) * 1e6, abs=1e-6)
    assert figs["err1_a_pct"] == pytest.approx(40, abs=0.1)
    assert figs["shift_a_mv"] == pytest.approx(100, abs=0.5)


def test_overload_late_miss_counts(tmp_path):
    # within 1 % at the second probe, out again at the third: recovery from the fourth
    overload_file(tmp_path, [0.4, 0.005, 0.02, 0.001, 0.001])
    figs = figures(ov_post(tmp_path, f"a:ov.txt:{END}:{FIRST}"))
    assert figs["rec_a_us"] == pytest.approx((FIRST + 3 * PITCH - END) * 1e6, abs=1e-6)


def test_overload_not_recovered(tmp_path):
    overload_file(tmp_path, [0.4, 0.1, 0.05, 0.02, 0.012])
    figs = figures(ov_post(tmp_path, f"a:ov.txt:{END}:{FIRST}"))
    assert "rec_a_us" not in figs
    assert figs["rec_a_beyond_us"] == pytest.approx((FIRST + 4 * PITCH - END) * 1e6, abs=1e-6)


def test_overload_two_runs(tmp_path):
    overload_file(tmp_path, [0.3, 0.001, 0.001], name="a.txt")
    overload_file(tmp_path, [0.3, 0.3, 0.001], name="b.txt")
    figs = figures(ov_post(tmp_path, f"a:a.txt:{END}:{FIRST}", f"b:b.txt:{END}:{FIRST}"))
    assert figs["rec_a_us"] < figs["rec_b_us"]
    assert math.isclose(figs["rec_b_us"] - figs["rec_a_us"], PITCH * 1e6, abs_tol=1e-6)


@pytest.mark.parametrize("run", ["a:ov.txt:26e-6", "a:ov.txt:soon:45e-6", "a:ov.txt:50e-6:45e-6",
                                 "a:gone.txt:26e-6:45e-6"])
def test_overload_refuses(tmp_path, run):
    overload_file(tmp_path, [0.3, 0.001, 0.001])
    out = ov_post(tmp_path, run)
    assert out.returncode != 0 and out.stdout == ""
    assert len(out.stderr.strip().splitlines()) == 1, out.stderr


def test_overload_needs_the_baseline(tmp_path):
    t = np.linspace(0, 120e-6, 6001)
    write(tmp_path / "ov.txt", ["time", "vout"], t, np.full_like(t, 0.8))
    out = ov_post(tmp_path, f"a:ov.txt:{END}:{FIRST}")
    assert out.returncode != 0 and "no step" in out.stderr
