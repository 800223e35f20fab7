"""Build command."""

import subprocess
import sys


def test_build_writes_every_configured_cell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "wangaincell.build", "--build", str(tmp_path)],
                         capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    for cell in ("ccpair_m3", "rstring_half"):
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
        assert f".subckt {cell} " in (tmp_path / "netlist" / f"{cell}.spice").read_text()
    assert "segments [2, 2, 4, 8, 16]" in run.stdout
