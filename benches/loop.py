"""Loop gain bench of gaincell6."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from open_loop import OpenLoopError, open_copy  # noqa: E402

FIGURES = ("a_follower", "a_dm", "a_cm", "fc_dm_mhz", "fc_cm_mhz", "pm_dm_deg", "pm_cm_deg",
           "a_bias", "fc_bias_mhz", "pm_bias_deg")
TIMEOUT = 600
ERROR = re.compile(r"^\s*error\b|\berror:|failed!|aborted", re.I | re.M)
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(Exception):
    pass


def environment(name, kind):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set")
    path = Path(value).resolve()
    if not (path.is_dir() if kind == "folder" else path.is_file()):
        raise BenchError(f"{name} is not a {kind}: {value}")
    return path


def read_figures(output):
    values = {}
    for name, text in FIGURE.findall(output):
        if name not in FIGURES:
            continue
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} = {text} is not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {text} is not finite")

        # meas and print both report a figure, and the two must agree
        if name in values and not math.isclose(values[name], value, rel_tol=1e-5):
            raise BenchError(f"{name} is printed as {values[name]:g} and as {value:g}")
        values[name] = value

    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return values


def write_deck(root, folder, netlist, header):
    try:
        text = netlist.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read the netlist {netlist}: {error}") from None
    (folder / "open.spice").write_text(open_copy(text))

    # point the deck at the kit header, the opened cell and the bench constants
    deck = (root / "benches" / "loop.sp").read_text()
    for old, new in ((".include benches/common.inc", f".include {root / 'benches' / 'common.inc'}"),
                     (".include build/open.spice", f".include {header}\n.include {folder / 'open.spice'}")):
        if old not in deck:
            raise BenchError(f"benches/loop.sp has no line '{old}'")
        deck = deck.replace(old, new)
    (folder / "loop_run.sp").write_text(deck)


def simulate(folder):
    log = folder / "loop_run.log"
    print("loop: running ngspice", file=sys.stderr, flush=True)
    try:
        run = subprocess.run(["ngspice", "-b", "loop_run.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired as expired:
        log.write_bytes((expired.stdout or b"") + (expired.stderr or b""))
        raise BenchError(f"ngspice took longer than {TIMEOUT} s; see {log}") from None
    log.write_text(run.stdout + run.stderr)

    if run.returncode < 0:
        raise BenchError(f"ngspice was killed by signal {-run.returncode}; see {log}")
    if run.returncode:
        raise BenchError(f"ngspice exited with {run.returncode}; see {log}")
    error = ERROR.search(run.stdout + run.stderr)
    if error:
        line = (run.stdout + run.stderr)[error.start():].splitlines()[0].strip()
        raise BenchError(f"ngspice reported '{line}'; see {log}")
    return run.stdout


def main():
    root = Path(__file__).resolve().parents[1]
    try:
        folder = environment("SIGNOFF_DIR", "folder")
        netlist = environment("SIGNOFF_NETLIST", "file")
        header = environment("SIGNOFF_HEADER", "file")
        write_deck(root, folder, netlist, header)
        values = read_figures(simulate(folder))
    except (BenchError, OpenLoopError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {values[name]:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
