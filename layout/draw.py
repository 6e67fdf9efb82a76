# =============================================================================
# draw.py                   shared drawing helpers for the core layout
# =============================================================================
import re
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent

# layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
LABELS = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# -----------------------------------------------------------------------------
# Sizes from the schematic
# -----------------------------------------------------------------------------


def number(text):
    """A SPICE value in metres or plain units, such as '0.2u' or '17.155u'."""
    match = re.fullmatch(r"(?i)([-+0-9.e]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def devices(cell):
    """{instance: {'nodes', 'model', sizes in um}} of subcircuit CELL in ip/CELL.sp."""
    text = (ROOT / "ip" / f"{cell}.sp").read_text()
    text = re.sub(r"\n\+", " ", text)
    found, inside = {}, False
    for line in text.splitlines():
        words = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            fields = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            entry = {"nodes": fields[:-1], "model": fields[-1]}
            for key in ("w", "l"):
                if key in sizes:
                    entry[key] = round(number(sizes[key]) * 1e6, 4)
            entry["ng"] = int(sizes.get("ng", 1))
            found[words[0].upper()] = entry
    if not found:
        raise ValueError(f"no devices in subcircuit {cell} of ip/{cell}.sp")
    return found


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------


class Drawing:
    """One top cell of a new sg13g2 layout, in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def pcell(self, name, params, x=0.0, y=0.0, rotation=0, mirror=False):
        """Places a SG13_dev PCell with its origin at (x, y); rotation in degrees."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"SG13_dev has no PCell {name}")
        transform = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
        return self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))

    def shapes(self, instance, layer):
        """The merged boxes of one layer of a placed instance, in top-cell um, left to right, then upwards."""
        region = pya.Region(instance.cell.begin_shapes_rec(self.layer(layer)))
        region.transform(instance.cplx_trans)
        boxes = [polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()]
        return sorted(boxes, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))

    def via(self, bottom, top, x, y, columns=1, rows=1):
        """A via stack from layer BOTTOM up to layer TOP centred at (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.pcell("via_stack", params, x, y)

    def label(self, layer, text, x, y):
        """A port label; (x, y) must lie on a drawn shape of LAYER in this top cell."""
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(pya.DText(text, x, y))

    def ptap(self, x, y, width=1.0, length=1.0):
        return self.pcell("ptap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)

    def ntap(self, x, y, width=1.0, length=1.0):
        return self.pcell("ntap1", {"w": f"{width}u", "l": f"{length}u"}, x, y)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
