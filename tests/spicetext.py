"""Numbers of SPICE netlists read back in tests."""

import re

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    assert match, f"{text} is not a number"
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """The token lists of a netlist's lines, with continuations joined and comments dropped."""
    logical = []
    for line in text.splitlines():
        line = re.split(r"\s\$\s|;", line)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            logical[-1] += line[1:].split()
        else:
            logical.append(line.split())
    return logical
