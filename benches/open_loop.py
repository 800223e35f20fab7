"""Write a copy of the gain cell whose M1 and M1a gates and D3 are ports, for the loop bench."""
import re
import sys
from pathlib import Path


def open_copy(text):
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    for name in names:
        text = re.sub(rf"\b{re.escape(name)}\b", f"{name}_open", text)

    # gates of M1 and M1a of each half on GL, D3 brought out
    half = re.search(r"^\.subckt gc6_half_open G .*?^\.ends\b[^\n]*", text, re.M | re.S)
    body = re.sub(r"^\.subckt gc6_half_open G ", ".subckt gc6_half_open G GL D3 ", half.group(0), flags=re.M)
    body, count = re.subn(r"^(XM1A?\s+\S+\s+)D3\b", r"\1GL", body, flags=re.M | re.I)
    if count != 2:
        raise SystemExit(f"expected the gates of XM1 and XM1A on D3, found {count}")
    text = text[:half.start()] + body + text[half.end():]

    # top cell ports and the two half instances
    text, count = re.subn(r"^\.subckt gaincell6_open INP INN ", ".subckt gaincell6_open INP INN GLP GLN D3P D3N ",
                          text, flags=re.M)
    for instance, ports in (("XHP", "GLP D3P"), ("XHN", "GLN D3N")):
        text, found = re.subn(rf"^({instance}\s+\S+)", rf"\1 {ports}", text, flags=re.M)
        count += found
    if count != 3:
        raise SystemExit("the top cell or its halves XHP and XHN were not found")
    return text


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(open_copy(source.read_text()))
