"""SG13G2 layers, grid and PCells."""

import json
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

GRID_NM = 5
DBU_UM = 0.001

# GDS layer numbers (drawing, pin and text purposes)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
    "prBoundary": (189, 0),
}

# Layers of the latch-up and wide-metal spacing rules (kit layer table, sg13g2.lyp)
LAYERS.update({
    "nSD.block": (7, 21),
    "IND": (27, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "TopMetal2": (134, 0),
})

# Thin metals, joined by Via1 to Via4
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

# Kit devices the generators may place, with their PCell names
DEVICES = {
    "sg13_lv_nmos": "nmos",
    "sg13_lv_pmos": "pmos",
    "rppd": "rppd",
    "cap_cmim": "cmim",
}

# Letters of matched groups in a record's rows, with D kept for dummies
GROUP_LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"

# Via cut and the metal around it, in nm
VIA_NM = 190
VIA_PAD_NM = (250, 290)

_library = None


class LayoutError(ValueError):
    """A parameter that would draw a broken or off-grid device."""


def kit_python_path():
    """Folder of the kit's KLayout Python code."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not path.is_dir():
        raise LayoutError(f"no SG13G2 KLayout library under {path}")
    return path


def library():
    """The SG13_dev PCell library, loaded once."""
    global _library
    if _library is None:
        path = kit_python_path()
        for folder in (path, path / "pycell4klayout-api" / "source" / "python"):
            if str(folder) not in sys.path:
                sys.path.insert(0, str(folder))
        # The kit writes each preprocessed PCell module to <module>_pre.py in the temporary folder
        # and removes it after the import, so two builds side by side would share that file: give
        # this import a temporary folder of its own
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="sg13g2_pycells-") as private:
            tempfile.tempdir = private
            try:
                import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
            finally:
                tempfile.tempdir = saved
        _library = db.Library.library_by_name("SG13_dev")
        if _library is None:
            raise LayoutError("the kit's Python code loaded but registered no SG13_dev library")
    return _library


def to_nm(value_um, what="a dimension"):
    """Length in um to whole nm, refusing anything off the 5 nm grid."""
    if value_um is None:
        raise LayoutError(f"{what} is missing")
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)):
        raise LayoutError(f"{what} must be a number in um, got {value_um!r}")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID_NM:
        raise LayoutError(f"{what} of {value_um} um is off the {GRID_NM} nm grid")
    return nm


def snap(value_nm):
    """Nearest grid point, in nm."""
    return int(round(value_nm / GRID_NM)) * GRID_NM


def finger_nm(width_um, what="finger width"):
    """A finger under 0.3 um must be a multiple of 10 nm, or the PCell draws no contacts."""
    nm = to_nm(width_um, what)
    if nm <= 0:
        raise LayoutError(f"{what} must be positive, got {width_um} um")
    if nm < 300 and nm % 10:
        raise LayoutError(f"{what} of {width_um} um is under 0.3 um and not a multiple of 10 nm")
    return nm


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU_UM
    library()
    return layout


def layer(layout, name):
    if name not in LAYERS:
        raise LayoutError(f"unknown layer {name}")
    return layout.layer(*LAYERS[name])


def device(layout, kind, **params):
    """A kit PCell variant of a device in DEVICES."""
    if kind not in DEVICES:
        raise LayoutError(f"unknown device {kind}; known: {', '.join(DEVICES)}")
    text = {key: (f"{value}u" if key in ("w", "l") else value) for key, value in params.items()}
    if kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
        text["model"] = kind
    cell = layout.create_cell(DEVICES[kind], "SG13_dev", text)
    if cell is None:
        raise LayoutError(f"the kit gave no {kind} for {params}")
    return cell


def extent(cell, name):
    """Bounding box of one layer in a cell and its children."""
    region = db.Region(cell.begin_shapes_rec(layer(cell.layout(), name)))
    if region.is_empty():
        raise LayoutError(f"cell {cell.name} draws nothing on {name}")
    return region.bbox()


def rect(cell, name, x1, y1, x2, y2):
    shape = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(shape)
    return shape


def via(cell, lower, x, y, pad=VIA_PAD_NM):
    """Via from Metal<lower> up one level (lower 1 to 4), centred on (x, y) in nm."""
    if lower not in range(1, len(METALS)):
        raise LayoutError(f"no via above Metal{lower}")
    half = VIA_NM // 2
    rect(cell, f"Via{lower}", x - half, y - half, x + half, y + half)
    for metal in METALS[lower - 1:lower + 1]:
        rect(cell, metal, x - pad[0] // 2, y - pad[1] // 2, x + pad[0] // 2, y + pad[1] // 2)


def port(cell, metal, name, area):
    """Pin shape and text on a metal of the top cell."""
    rect(cell, f"{metal}.pin", area.left, area.bottom, area.right, area.top)
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(db.Text(name, db.Trans(area.center())))


# GDS property of an instance that holds its unit name
UNIT_PROPERTY = 1


def place(cell, child, x, y, mirror=False, name=None):
    """Instance of child at (x, y) in nm, mirrored about the x axis if asked.

    A matched unit is placed with its name, which is written to the GDS as property UNIT_PROPERTY
    of the instance, so that the matching checker can find it in the drawn layout.
    """
    trans = db.Trans(db.Trans.M0, snap(x), snap(y)) if mirror else db.Trans(snap(x), snap(y))
    array = db.CellInstArray(child.cell_index(), trans)
    if name is None:
        return cell.insert(array)
    return cell.insert(array, cell.layout().properties_id({UNIT_PROPERTY: name}))


# Contact cut, its enclosure in Activ (Cnt.c) and pitches at Cnt.b and Cnt.b1
CONT_NM = 160
CONT_ENCLOSURE = 70
CONT_PITCH = 340
CONT_PITCH_ARRAY = 360

# Narrowest tie that holds a contact
TIE_MIN_NM = CONT_NM + 2 * CONT_ENCLOSURE

# Implant and well around a tie: pSD.c1 for p, and for n an NWell wider than NW.e asks
PSD_OVER_TIE = 30
NWELL_OVER_TIE = 310


def _contacts(low, high, pitch=CONT_PITCH):
    """Centres of a row of contacts between low and high, 0.07 um inside the diffusion."""
    count = max(1, (high - low - 2 * CONT_ENCLOSURE - CONT_NM) // pitch + 1)
    first = (low + high) // 2 - (count - 1) * pitch // 2
    return [first + pitch * k for k in range(count)]


def _across(width, pitch=CONT_PITCH):
    """Contacts that fit across a tie of this width."""
    return len(_contacts(0, width, pitch))


def tie_grow(kind):
    """How far the implant or well of a tie reaches past its Activ."""
    if kind not in ("p", "n"):
        raise LayoutError(f"unknown tie kind {kind!r}")
    return PSD_OVER_TIE if kind == "p" else NWELL_OVER_TIE


def tie(cell, kind, x1, y1, x2, y2):
    """Diffusion tie filling the box: kind "p" to the substrate, "n" to an n-well drawn around it."""
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    grow = tie_grow(kind)
    if x2 - x1 < TIE_MIN_NM or y2 - y1 < TIE_MIN_NM:
        raise LayoutError("a tie must be at least 0.3 um on each side")
    area = rect(cell, "Activ", x1, y1, x2, y2)
    rect(cell, "pSD" if kind == "p" else "NWell", x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    for x in _contacts(x1, x2):
        for y in _contacts(y1, y2):
            rect(cell, "Cont", x - 80, y - 80, x + 80, y + 80)
    rect(cell, "Metal1", x1 + 20, y1 + 20, x2 - 20, y2 - 20)
    return area


def tie_ring(cell, kind, x1, y1, x2, y2, width=1000):
    """Closed ring of tie diffusion with the box as its outer edge."""
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    grow = tie_grow(kind)
    if width < TIE_MIN_NM:
        raise LayoutError(f"a tie ring {width / 1000} um wide has no room for a contact; "
                          f"it needs {TIE_MIN_NM / 1000} um")
    if x2 - x1 < 2 * width + 300 or y2 - y1 < 2 * width + 300:
        raise LayoutError("a tie ring needs an opening of at least 0.3 um")
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for left, bottom, right, top in sides:
        rect(cell, "Activ", left, bottom, right, top)
        rect(cell, "Metal1", left + 20, bottom + 20, right - 20, top - 20)
        rect(cell, "pSD" if kind == "p" else "NWell", left - grow, bottom - grow, right + grow, top + grow)

    # Space the contacts out to Cnt.b1 where more than four fit across the ring
    pitch, seam = CONT_PITCH, 40
    if _across(width) > 4:
        pitch, seam = CONT_PITCH_ARRAY, 60

    # Keep the side contacts clear of the ones in the corners
    rows = [(_contacts(x1, x2, pitch), _contacts(y1, y1 + width, pitch)),
            (_contacts(x1, x2, pitch), _contacts(y2 - width, y2, pitch)),
            (_contacts(x1, x1 + width, pitch), _contacts(y1 + width + seam, y2 - width - seam, pitch)),
            (_contacts(x2 - width, x2, pitch), _contacts(y1 + width + seam, y2 - width - seam, pitch))]
    half = CONT_NM // 2
    for xs, ys in rows:
        for x in xs:
            for y in ys:
                rect(cell, "Cont", x - half, y - half, x + half, y + half)
    return db.Box(x1, y1, x2, y2)


def write(layout, cell, gds_path, record=None):
    """Write the top cell with its PCell variants, and the generator's record beside it."""
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    cell.shapes(layer(layout, "prBoundary")).insert(cell.bbox())
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_cell(cell.cell_index())
    layout.write(str(gds_path), options)
    if record is not None:
        gds_path.with_suffix(".json").write_text(json.dumps(record, indent=1) + "\n")
    return gds_path
