"""The wake bench's post (meas.step): a DC line the deck writes as `presets-on` (an
operating point caught with the preset timers mid-way) voids the run."""
from test_flicker_step import TA, TB, post, step_args, step_refs, step_run



def test_wake_refuses_a_dc_point_with_the_presets_on(tmp_path):
    step_refs(tmp_path)
    (tmp_path / "dc.txt").write_text("d1_dc0_v = 1.19\nd1_dc20_v = presets-on\n")
    step_run(tmp_path / "amb.txt", TB, [(0, 1.19)], lambda t: 0 * t, 21)
    out = post("step", tmp_path, *step_args(f"up=amb.txt:{TA}:{TB}:20u"))
    assert out.returncode != 0 and out.stdout == ""
    assert "presets-on" in out.stderr
