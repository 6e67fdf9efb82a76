# =============================================================================
# core.py                   draws the ea, pass and divider into build/gds
# =============================================================================
# klayout -zz -r layout/core.py [-rd cells=ea,pass]
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import draw  # noqa: E402

CELLS = {"ea": "ea", "pass": "pass_array", "divider": "divider"}


def main():
    chosen = globals().get("cells") or ",".join(CELLS)
    for name in chosen.split(","):
        if name not in CELLS:
            raise SystemExit(f"core.py: no drawing for cell {name}")
        # a stale GDS must not outlive a failed drawing
        path = draw.ROOT / "build" / "gds" / f"{name}.gds"
        path.unlink(missing_ok=True)
        importlib.import_module(CELLS[name]).draw().write(path)
        print(f"wrote {path.relative_to(draw.ROOT)}")


main()
