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

    # Tap positions R_c / 238.0 ohm from the centre, with R_c from the full gain equation at
    # g_m1 = 2 mS and A = 30: 470.0, 953.9, 1919.4, 3845.7 and 7689.2 ohm are 1.97, 4.01,
    # 8.06, 16.16 and 32.31 units, which round to 2, 4, 8, 16 and 32.
    assert "segments [2, 2, 4, 8, 16]" in run.stdout
