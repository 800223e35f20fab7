"""Build command."""

import re
import subprocess
import sys

import gdsread


def test_build_writes_every_configured_cell(tmp_path):
    print(f"building every cell in {tmp_path}")
    run = subprocess.run([sys.executable, "-m", "wangaincell.build", "--build", str(tmp_path)],
                         capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stderr
    for cell in ("ccpair_m3", "rstring_half", "mirror_m1", "mimbank_d3", "guardring_string"):
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
        assert f".subckt {cell} " in (tmp_path / "netlist" / f"{cell}.spice").read_text()

    # Tap positions R_c / 199.22 ohm from the centre, with R_c from the full gain equation at
    # g_m1 = 1.4 mS, A = 60, r_3 = 40 kohm, a 150 ohm bypass and g_src = 30 uS: 384.3, 790.8,
    # 1632.2 and 3446.1 ohm are 1.93, 3.97, 8.19 and 17.30 units, which round to 2, 4, 8 and 17.
    assert "segments [2, 2, 4, 9] from the centre, taps T4 T3 T2 T1" in run.stdout
    netlist = (tmp_path / "netlist" / "rstring_half.spice").read_text()
    assert ".subckt rstring_half C T1 T2 T3 T4 VSS" in netlist
    assert len(re.findall(r"^XR\d+ ", netlist, re.M)) == 17
    assert len(re.findall(r"^XRD\d+ VSS VSS VSS ", netlist, re.M)) == 2

    # Read the taps back from the drawn string: 17 units between two dummies
    bodies = gdsread.string_bodies(tmp_path / "gds" / "rstring_half.gds")
    assert len(bodies) == 19
    assert {(body.width_nm, body.length_nm) for body in bodies} == {(1000, 500)}
    nets, left = gdsread.chain(bodies, "C")
    assert left == [bodies[0], bodies[-1]]
    assert {net: index for index, net in enumerate(nets) if not net.startswith("$")} == \
        {"C": 0, "T4": 2, "T3": 4, "T2": 8, "T1": 17}

    # Compensation bank: CB2 on the four centre places, CB3 (C) and CD3 (F) in opposite corners
    assert "mimbank_d3 rows from the bottom: AAAC ABBA ABBA FAAA" in run.stdout
    plates, gates = gdsread.bank_units(tmp_path / "gds" / "mimbank_d3.gds")
    assert len(plates) == 16 and len(gates) == 15


def test_matching_checker_passes_every_built_primitive(tmp_path):
    print(f"building every cell in {tmp_path}")
    subprocess.run([sys.executable, "-m", "wangaincell.build", "--build", str(tmp_path)], check=True,
                   capture_output=True, timeout=300)
    for cell in ("ccpair_m3", "rstring_half", "mirror_m1", "mimbank_d3"):
        run = subprocess.run([sys.executable, "-m", "wangaincell.checks.matching",
                              str(tmp_path / "gds" / f"{cell}.gds"), cell],
                             capture_output=True, text=True, timeout=120)
        print(run.stdout)
        assert run.returncode == 0
        assert run.stdout.splitlines()[-1] == f"PASS {cell}"


def test_kit_rules_met_by_every_built_cell(tmp_path):
    print(f"building every cell in {tmp_path}")
    subprocess.run([sys.executable, "-m", "wangaincell.build", "--build", str(tmp_path)], check=True,
                   capture_output=True, timeout=300)
    for cell in ("ccpair_m3", "rstring_half", "mirror_m1", "mimbank_d3", "guardring_string"):
        run = subprocess.run([sys.executable, "-m", "wangaincell.checks.rules",
                              str(tmp_path / "gds" / f"{cell}.gds"), cell],
                             capture_output=True, text=True, timeout=300)
        print(run.stdout)
        assert run.returncode == 0, run.stderr
        assert run.stdout.splitlines()[-1] == "rules: all 12 rules met"
