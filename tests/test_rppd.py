"""rppd unit resistance against the kit's model in ngspice."""

import os
import re
import shutil
import subprocess

import pytest

from wangaincell import design

DECK = """rppd unit resistance
.lib {models}/cornerRES.lib res_typ
V1 a 0 1
X1 a 0 0 rppd w={w}u l={l}u m=1 b=0
.control
pre_osdi {osdi}/r3_cmc.osdi
op
print 1/(-i(V1))
.endc
.end
"""


def simulate(tmp_path, w, l):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")
    deck = tmp_path / "rppd.sp"
    deck.write_text(DECK.format(models=f"{kit}/models", osdi=f"{kit}/osdi", w=w, l=l))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    found = re.search(r"1/\(-i\(v1\)\) = (\S+)", run.stdout)
    if run.returncode != 0 or not found:
        pytest.fail(f"ngspice gave no resistance:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
    return float(found.group(1))


@pytest.mark.parametrize("w,l", [(design.UNIT_W, design.UNIT_L), (1.0, 1.65), (2.0, 3.3)])
def test_unit_resistance_matches_ngspice(tmp_path, w, l):
    simulated = simulate(tmp_path, w, l)
    computed = design.rppd_ohms(w, l)
    print(f"rppd {w} x {l} um: {computed:.1f} ohm computed, {simulated:.1f} ohm in ngspice")
    assert computed == pytest.approx(simulated, rel=0.02)


def test_unit_resistance_refuses_bad_size():
    with pytest.raises(ValueError, match="positive"):
        design.rppd_ohms(0.0, 1.0)
    with pytest.raises(ValueError, match="missing"):
        design.rppd_ohms(1.0, None)
