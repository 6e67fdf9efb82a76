#!/usr/bin/env python3
# =============================================================================
# junctions.py              fill in MOS junction areas from w and ng
# =============================================================================
"""Rewrites as, ad, ps and pd of every sg13_lv MOS line from its w and ng.

The geometry is the kit's own default (z1 = 0.34 um end diffusion, z2 = 0.38 um
between fingers), with an odd finger count sharing its strips evenly and an
even one putting the outer strips on the source. --check only reports lines
that differ and exits 1 when there are any.
"""

import re
import sys
from pathlib import Path

END, SHARED = 0.34, 0.38
DEVICE = re.compile(r"(?i)\bsg13_lv_[np]mos\b")
SIZE = re.compile(r"(?i)\b(w|l|ng)=([0-9.]+)(u?)")
JUNCTION = re.compile(r"(?i)\s+(as|ad|ps|pd)=\S+")


def geometry(width, fingers):
    """(as, ad, ps, pd) in um2 and um for a total width in um."""
    finger = max(width / fingers, 0.15)
    inner = (fingers - 1) / 2 if fingers % 2 else max(fingers - 2, 0) / 2
    if fingers % 2:
        area = finger * (END + inner * SHARED)
        perimeter = 2 * (finger * (inner + 1) + END + inner * SHARED)
        return area, area, perimeter, perimeter
    source = finger * (2 * END + inner * SHARED)
    drain = finger * SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * END + inner * SHARED)
    drain_perimeter = 2 * (finger * fingers / 2 + fingers / 2 * SHARED)
    return source, drain, source_perimeter, drain_perimeter


def rewrite(line):
    if not DEVICE.search(line) or line.lstrip().startswith("*"):
        return line
    sizes = {key.lower(): float(value) for key, value, _ in SIZE.findall(line)}
    if "w" not in sizes:
        raise ValueError(f"no w on: {line.strip()}")
    source, drain, source_perimeter, drain_perimeter = geometry(sizes["w"], int(sizes.get("ng", 1)))
    body = JUNCTION.sub("", line.rstrip("\n"))
    return body + f" as={source:.4g}p ad={drain:.4g}p ps={source_perimeter:.4g}u pd={drain_perimeter:.4g}u\n"


def main(arguments):
    check = "--check" in arguments
    stale = 0
    for name in [argument for argument in arguments if argument != "--check"]:
        path = Path(name)
        lines = path.read_text().splitlines(keepends=True)
        fresh = [rewrite(line) for line in lines]
        for old, new in zip(lines, fresh):
            if old != new:
                stale += 1
                if check:
                    print(f"{name}: {old.strip()}")
        if not check:
            path.write_text("".join(fresh))
    return 1 if check and stale else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
