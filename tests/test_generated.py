"""Generated sources match their generators: xschem/amb_sink.sch is written by
tools/amb_sink_sch.py from its device table."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_amb_sink_schematic_is_its_generators_output(tmp_path):
    out = tmp_path / "amb_sink.sch"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "amb_sink_sch.py"), str(out)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (ROOT / "xschem" / "amb_sink.sch").read_text()
