"""SPICE netlists written beside each layout."""

from dataclasses import dataclass
from pathlib import Path


def _um(value_um):
    return f"{value_um:.4g}u"


class Subckt:
    """One .subckt of kit devices, in the kit's xschem formats."""

    def __init__(self, name, ports, title=None):
        if not ports or len(set(ports)) != len(ports):
            raise ValueError(f"{name}: ports must be given once each, got {ports}")
        self.name = name
        self.ports = list(ports)
        self.title = title or name
        self.lines = []
        self.names = set()
        self.used = []

    def _add(self, name, text):
        if name in self.names:
            raise ValueError(f"{self.name}: instance {name} is given twice")
        self.names.add(name)
        self.lines.append(text)

    def mos(self, name, drain, gate, source, bulk, model, w, l, ng=1):
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise ValueError(f"{self.name}: unknown MOS model {model}")
        self._add(name, f"X{name} {drain} {gate} {source} {bulk} {model} w={_um(w)} l={_um(l)} ng={ng} m=1")

    def rppd(self, name, plus, minus, bulk, w, l):
        self._add(name, f"X{name} {plus} {minus} {bulk} rppd w={_um(w)} l={_um(l)} m=1 b=0")

    def cap(self, name, plus, minus, w, l):
        """cap_cmim with plus on the top plate (TopMetal1) and minus on the bottom plate (Metal5)."""
        self._add(name, f"X{name} {plus} {minus} cap_cmim w={_um(w)} l={_um(l)} m=1")

    def instance(self, name, cell, nets):
        """One instance of another .subckt, which must be given to use() first."""
        if cell.name not in [used.name for used in self.used]:
            raise ValueError(f"{self.name}: {cell.name} is instantiated before its .subckt is given")
        if len(nets) != len(cell.ports):
            raise ValueError(f"{self.name}: {cell.name} has {len(cell.ports)} ports, got {len(nets)} nets")
        self._add(name, f"X{name} {' '.join(nets)} {cell.name}")

    def use(self, cell):
        """Write another cell's .subckt ahead of this one."""
        if cell.name == self.name:
            raise ValueError(f"{self.name} cannot use itself")
        self.used.append(cell)

    def text(self):
        body = "".join(f"{line}\n" for line in self.lines)
        used = "".join(cell.text for cell in self.used)
        return (f"* {self.title}\n* written by wangaincell from the layout's own parameters\n{used}"
                f".subckt {self.name} {' '.join(self.ports)}\n{body}.ends {self.name}\n")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path


@dataclass(frozen=True)
class Written:
    """A .subckt as read back from a written netlist, with the ones written ahead of it in text."""

    name: str
    ports: tuple
    text: str


def read_subckt(path, name):
    """The .subckt of one cell from a written netlist, with its ports.

    text starts at the first .subckt of the file, so that the cells this one uses, which the
    writer puts ahead of it, go with it.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path} cannot be read: {error}") from None

    # Find the block and join its continuation lines
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:1] == [".subckt"]
              and line.split()[1:2] == [name]]
    if len(starts) != 1:
        raise ValueError(f"{path} holds {len(starts)} .subckt {name}, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]]
    if not ends:
        raise ValueError(f"{path}: .subckt {name} has no .ends")
    block = lines[start:ends[0] + 1]
    header = block[0].split()[2:]
    for line in block[1:]:
        if not line.startswith("+"):
            break
        header += line[1:].split()
    ports = [word for word in header if "=" not in word]
    if not ports or len(set(ports)) != len(ports):
        raise ValueError(f"{path}: .subckt {name} needs distinct ports, got {ports}")
    first = next(index for index, line in enumerate(lines) if line.lower().split()[:1] == [".subckt"])
    return Written(name, tuple(ports), "".join(f"{line}\n" for line in lines[first:ends[0] + 1]))
