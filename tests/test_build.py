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

    # Tap positions R_c / 199.22 ohm from the centre, with R_c from the full gain equation at
    # g_m1 = 1.4 mS, A = 60, r_3 = 40 kohm and a 150 ohm bypass: 379.6, 771.5, 1553.6 and
    # 3116.2 ohm are 1.91, 3.87, 7.80 and 15.64 units, which round to 2, 4, 8 and 16.
    assert "segments [2, 2, 4, 8] from the centre, taps T4 T3 T2 T1" in run.stdout
    assert ".subckt rstring_half C T1 T2 T3 T4 VSS" in (tmp_path / "netlist" / "rstring_half.spice").read_text()
