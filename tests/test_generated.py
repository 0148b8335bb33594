"""The schematics typed out by design/gen/*.py are the ones committed."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "design", "gen")


@pytest.mark.parametrize("script, sch", [("gen_vi.py", "shram_vi.sch"), ("gen_ramp.py", "shram_ramp.sch")])
def test_committed_schematic_is_current(tmp_path, script, sch):
    out = tmp_path / sch
    subprocess.run([sys.executable, script, str(out)], cwd=GEN, check=True)
    with open(os.path.join(ROOT, "design", sch)) as fh:
        assert out.read_text() == fh.read(), f"design/{sch} differs from design/gen/{script}: run make schematics"
