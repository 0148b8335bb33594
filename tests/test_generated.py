"""The schematics typed out by design/gen/*.py are the ones committed."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GEN = os.path.join(ROOT, "design", "gen")


@pytest.mark.parametrize("script, schs", [("gen_vi.py", ["shram_vi.sch"]), ("gen_ramp.py", ["shram_ramp.sch"]),
                                          ("gen_cmp.py", ["shram_preamp.sch", "shram_latch.sch"])])
def test_committed_schematic_is_current(tmp_path, script, schs):
    outs = [tmp_path / sch for sch in schs]
    subprocess.run([sys.executable, script, *map(str, outs)], cwd=GEN, check=True)
    for sch, out in zip(schs, outs):
        with open(os.path.join(ROOT, "design", sch)) as fh:
            assert out.read_text() == fh.read(), f"design/{sch} differs from design/gen/{script}: run make schematics"
