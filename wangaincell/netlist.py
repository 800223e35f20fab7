"""SPICE netlists written beside each layout."""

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

    def text(self):
        body = "".join(f"{line}\n" for line in self.lines)
        return (f"* {self.title}\n* written by wangaincell from the layout's own parameters\n"
                f".subckt {self.name} {' '.join(self.ports)}\n{body}.ends {self.name}\n")

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(self.text())
        return path
