"""Run the loop bench on the netlist that signoff gives."""
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from open_loop import open_copy  # noqa: E402

FIGURES = ("a_follower", "a_dm", "a_cm", "fc_dm_mhz", "fc_cm_mhz", "pm_dm_deg", "pm_cm_deg")


def main():
    root = Path(__file__).resolve().parents[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])

    # write the opened cell and the deck beside it
    (folder / "open.spice").write_text(open_copy(netlist.read_text()))
    deck = (root / "benches/loop.sp").read_text()
    deck = deck.replace(".include benches/common.inc", f".include {root / 'benches/common.inc'}")
    deck = deck.replace(".include build/open.spice",
                        f".include {os.environ['SIGNOFF_HEADER']}\n.include {folder / 'open.spice'}")
    (folder / "loop_run.sp").write_text(deck)

    # run ngspice and pass on the figures
    print("loop: running ngspice", file=sys.stderr)
    run = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=600)
    (folder / "loop_run.log").write_text(run.stdout + run.stderr)
    values = dict(re.findall(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$", run.stdout, re.M))
    missing = [name for name in FIGURES if name not in values]
    if run.returncode or missing or re.search(r"^Error|error:", run.stdout + run.stderr, re.M):
        print(f"loop: ngspice failed (exit {run.returncode}, missing {missing}); see {folder / 'loop_run.log'}",
              file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {values[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
