# =============================================================================
# plot.py                   PNG of the drawn core for the documents
# =============================================================================
# klayout -zz -r layout/plot.py
import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("ea", "pass", "divider")
GAP_UM = 10.0
WIDTH_PX = 1600

# cells side by side
layout = pya.Layout()
layout.dbu = 0.001
core = layout.create_cell("core")
x = 0.0
for name in CELLS:
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        raise SystemExit(f"plot.py: {path.relative_to(ROOT)} is missing, run make layout")
    source = pya.Layout()
    source.read(str(path))
    top = source.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(top)
    box = target.dbbox()
    core.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(pya.DVector(x - box.left, -box.bottom))))
    x += box.width() + GAP_UM

# rendered with the kit's layer colours
view = pya.LayoutView()
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().cell("core")
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = core.dbbox()
height = max(200, round(WIDTH_PX * box.height() / box.width()))
output = ROOT / "doc" / "core.png"
view.save_image(str(output), WIDTH_PX, height)
print(f"wrote {output.relative_to(ROOT)}")
