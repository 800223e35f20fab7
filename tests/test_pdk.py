"""Loading the kit's PCell library."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The kit preprocesses each PCell module that has an #ifdef into <module>_pre.py in the temporary
# folder, imports it and removes it. Two builds side by side (signoff plants its faults in parallel
# copies) share that file. Here a folder of the same name stands where the kit would write, as a
# second process's file would; the library must load all the same and draw an n-tap.
LOAD_AND_DRAW = """
import klayout.db as db
from wangaincell import pdk
layout = db.Layout()
layout.dbu = pdk.DBU_UM
cell = layout.create_cell("top")
variant = layout.add_pcell_variant(pdk.library(), pdk.library().layout().pcell_id("ntap1"), {})
cell.insert(db.CellInstArray(variant, db.Trans()))
print("area", round(cell.dbbox().area(), 4))
"""


def test_library_loads_beside_a_second_build(tmp_path):
    shared = tmp_path / "shared_tmp"
    shared.mkdir()
    (shared / "ntap1_code_pre.py").mkdir()
    done = subprocess.run([sys.executable, "-c", LOAD_AND_DRAW], cwd=ROOT, capture_output=True, text=True,
                          env={**__import__("os").environ, "TMPDIR": str(shared), "PYTHONPATH": str(ROOT)},
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    area = float(done.stdout.split()[-1])
    assert area > 0
    # Nothing of the kit's is left in the shared folder
    assert sorted(path.name for path in shared.iterdir()) == ["ntap1_code_pre.py"]
