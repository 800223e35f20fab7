"""Gain cell with its boosting loop opened."""
import re
import sys
from pathlib import Path

HALF = "gc6_half"
BIAS = "gc6_bias"
TOP = "gaincell6"
NEW_NETS = {HALF: ("GL",), BIAS: ("NF", "NX"), TOP: ("GLP", "GLN", "D3P", "D3N", "NF", "NX")}


class OpenLoopError(ValueError):
    pass


def find_cell(text, name):
    cells = list(re.finditer(rf"^\.subckt\s+{name}_open\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I))
    if len(cells) != 1:
        raise OpenLoopError(f"expected one subcircuit {name}, found {len(cells)}")
    cell = cells[0]

    # refuse a cell that already has a net of the new names
    nets = {token.upper() for token in re.findall(r"[^\s=]+", cell.group(0))}
    taken = [net for net in NEW_NETS[name] if net in nets]
    if taken:
        raise OpenLoopError(f"{name} already has a net {', '.join(taken)}")
    return cell


def find_instance(body, name, cell):
    lines = list(re.finditer(rf"^{name}\s[^\n]*", body, re.M | re.I))
    if len(lines) != 1:
        raise OpenLoopError(f"expected one {name} in {cell}, found {len(lines)}")
    return lines[0]


def replace_line(body, line, nodes):
    return body[:line.start()] + " ".join(nodes) + body[line.end():]


def move_gate(body, device, cell, gate, port):
    line = find_instance(body, device, cell)
    nodes = line.group(0).split()
    if len(nodes) < 5 or nodes[2].upper() != gate:
        raise OpenLoopError(f"the gate of {device} is not {gate}: {line.group(0)}")
    return replace_line(body, line, nodes[:2] + [port] + nodes[3:])


def open_copy(text):
    names = {name.lower(): name for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    for name in names.values():
        text = re.sub(rf"\b{re.escape(name)}\b", f"{name}_open", text, flags=re.I)

    # put the gates of M1 and M1a on a new port GL and bring D3 out
    half = find_cell(text, HALF)
    body = half.group(0)
    for device in ("XM1", "XM1A"):
        body = move_gate(body, device, HALF, "D3", "GL")
    header = re.match(rf"\.subckt[ \t]+{HALF}_open[ \t]+\S+", body, re.I)
    if header is None:
        raise OpenLoopError(f"{HALF} has no ports")
    body = f"{header.group(0)} GL D3{body[header.end():]}"
    text = text[:half.start()] + body + text[half.end():]

    # put the gate of the bias follower MF on a new port NF and bring its node N1 out as NX
    bias = find_cell(text, BIAS)
    body = bias.group(0)
    body = move_gate(body, "XMF", BIAS, "N1", "NF")
    header = re.match(rf"\.subckt[ \t]+{BIAS}_open\b([^\n]*(?:\n\+[^\n]*)*)", body, re.I)
    if header is None:
        raise OpenLoopError(f"cannot read the ports of {BIAS}")
    if "N1" in header.group(1).upper().replace("+", " ").split():
        raise OpenLoopError(f"N1 is a port of {BIAS}")

    # rename N1 where it stands as a node, and refuse any other use of it, such as v(N1) in an expression
    lines = body.split("\n")
    for number, text_line in enumerate(lines):
        if text_line.lstrip().startswith("*"):
            continue
        tokens = re.split(r"(\s+)", text_line)
        lines[number] = "".join("NX" if token.upper() == "N1" else token for token in tokens)
        if re.search(r"\bN1\b", lines[number], re.I):
            raise OpenLoopError(f"N1 of {BIAS} is used other than as a node: {text_line.strip()}")
    body = "\n".join(lines)
    body = f"{body[:header.start(1)]} NF NX{body[header.start(1):]}"
    text = text[:bias.start()] + body + text[bias.end():]

    # add the new ports to the top cell and pass them to the halves and the bias
    top = find_cell(text, TOP)
    body = top.group(0)
    header = re.match(rf"\.subckt[ \t]+{TOP}_open[ \t]+INP[ \t]+INN\b", body, re.I)
    if header is None:
        raise OpenLoopError(f"the ports of {TOP} do not begin with INP INN")
    body = f"{header.group(0)} GLP GLN D3P D3N NF NX{body[header.end():]}"
    for instance, ports, cell_name, after in (("XHP", "GLP D3P", HALF, 2), ("XHN", "GLN D3N", HALF, 2),
                                              ("XBIAS", "NF NX", BIAS, 1)):
        line = find_instance(body, instance, TOP)
        nodes = line.group(0).split()
        cell = [node for node in nodes if "=" not in node][-1]
        if cell.lower() != f"{cell_name}_open":
            raise OpenLoopError(f"{instance} is not an instance of {cell_name}: {line.group(0)}")
        body = replace_line(body, line, nodes[:after] + ports.split() + nodes[after:])
    return text[:top.start()] + body + text[top.end():]


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        opened = open_copy(source.read_text())
    except OpenLoopError as error:
        sys.exit(f"open_loop: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(opened)
