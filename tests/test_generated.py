"""Generated sources match their generators: xschem/amb_sink.sch and
xschem/tia_core.sch are written by tools/amb_sink_sch.py and tools/tia_core_sch.py
from their device tables."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell", ["amb_sink", "tia_core"])
def test_schematic_is_its_generators_output(tmp_path, cell):
    out = tmp_path / f"{cell}.sch"
    run = subprocess.run([sys.executable, str(ROOT / "tools" / f"{cell}_sch.py"), str(out)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
