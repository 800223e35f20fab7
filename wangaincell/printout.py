"""Printout of a bench run."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import design

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A figure is "name = number", and a measure may add "at= number" or similar after it
_FIGURE = re.compile(rf"\s*([A-Za-z_]\w*)\s*=\s*({_NUMBER})(?:\s+[A-Za-z_]\w*\s*=\s*{_NUMBER})*\s*")

# ngspice errors, aborted analyses and failed measures
_ERROR = re.compile(r"^\s*(error|fatal)\b|simulation interrupted due to error|simulation\(s\) aborted"
                    r"|^\s*doanalyses:|^\s*\.?meas\w*\s.*\bfailed!", re.IGNORECASE)

_PARAMETER = re.compile(rf"_([A-Za-z][A-Za-z0-9]*(?:_[A-Za-z][A-Za-z0-9]*)*)_({_NUMBER})(?=_|$)")

# Deck benches log to run.log and command benches to command.log
LOGS = ("run.log", "command.log")


class PrintoutError(ValueError):
    pass


def split_run_name(name, corners):
    """Corner and parameters [(name, text)] of a run folder such as tt_cload_2e-13_code_0."""
    matches = [corner for corner in corners if name == corner or name.startswith(corner + "_")]
    if not matches:
        raise PrintoutError(f"run folder {name} does not start with a locked corner "
                            f"({', '.join(corners)})")
    corner = max(matches, key=len)

    rest = name[len(corner):]
    parameters = []
    position = 0
    while position < len(rest):
        match = _PARAMETER.match(rest, position)
        if match is None:
            raise PrintoutError(f"run folder {name}: cannot read the parameters {rest[1:]!r}")
        parameters.append(match.groups())
        position = match.end()
    names = [parameter for parameter, _ in parameters]
    if len(set(names)) != len(names):
        raise PrintoutError(f"run folder {name} names a parameter twice")
    return corner, parameters


def _log_of(folder):
    found = [folder / log for log in LOGS if (folder / log).is_file()]
    if len(found) != 1:
        what = "neither" if not found else "both"
        raise PrintoutError(f"run {folder.name} has {what} of {' and '.join(LOGS)}")
    return found[0]


def read_run(folder):
    """Figures of one run folder, {name: value} in the order of its log."""
    folder = Path(folder)
    log = _log_of(folder)

    # Refuse a run with an ngspice error in any of its logs
    for path in sorted(folder.glob("*.log")):
        for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
            if _ERROR.search(line):
                raise PrintoutError(f"run {folder.name}: {path.name}, line {number} holds an error: "
                                    f"{line.strip()!r}")

    figures = {}
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        match = _FIGURE.fullmatch(line)
        if match is None:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise PrintoutError(f"run {folder.name}: {log.name}, line {number}: {name} is not finite")
        if name in figures and figures[name] != value:
            raise PrintoutError(f"run {folder.name}: {name} is printed twice with different values, "
                                f"{figures[name]:g} and {value:g}")
        figures[name] = value
    if not figures:
        raise PrintoutError(f"run {folder.name}: {log.name} holds no figures")
    return figures


def _only(text):
    name, separator, value = text.partition("=")
    if not separator or not name or not re.fullmatch(_NUMBER, value):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=NUMBER")
    return name, float(value)


def collect(bench, folder, corners, only=()):
    """Lines of the printout, in the order of corners and then of the parameter values."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PrintoutError(f"{folder} is not a folder")
    corners = list(corners)

    runs = []
    for path in sorted(folder.iterdir()):
        if path.name.startswith("."):
            continue
        if not path.is_dir():
            raise PrintoutError(f"{path} is not a run folder")
        corner, parameters = split_run_name(path.name, corners)
        values = dict((name, float(text)) for name, text in parameters)

        # Keep the runs that have every parameter asked for
        for name, wanted in only:
            if name not in values:
                raise PrintoutError(f"run {path.name} has no parameter {name}")
        if any(values[name] != wanted for name, wanted in only):
            continue
        runs.append((corners.index(corner), [float(text) for _, text in parameters],
                     corner, parameters, path))
    if not runs:
        chosen = " with " + ", ".join(f"{name}={value:g}" for name, value in only) if only else ""
        raise PrintoutError(f"no run folders{chosen} in {folder}")

    lines = []
    for _, _, corner, parameters, path in sorted(runs, key=lambda run: (run[0], run[1])):
        figures = read_run(path)
        label = " ".join([bench, corner] + [f"{name}={text}" for name, text in parameters])
        lines.append(f"{label}: " + ", ".join(f"{name}={value:.5g}" for name, value in figures.items()))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wangaincell.printout",
                                     description="Print every figure of every run of a bench, "
                                                 "one line a run.")
    parser.add_argument("bench", help="name of the bench, which starts each line")
    parser.add_argument("folder", help="spec/BENCH folder of a signoff sim run")
    parser.add_argument("--only", type=_only, action="append", default=[], metavar="NAME=NUMBER",
                        help="keep only the runs with this parameter value")
    parser.add_argument("--limits", help=f"limits file with the corners (default {design.LIMITS_FILE})")
    args = parser.parse_args(argv)

    corners = design.load_corners(args.limits)
    lines = collect(args.bench, args.folder, corners, args.only)
    print(f"printout: {len(lines)} runs of {args.bench} from {args.folder}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit(f"python -m wangaincell.printout: {error}")
