#!/usr/bin/env python3
"""Draw the core cells."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import devices  # noqa: E402
import discrim  # noqa: E402
import integ  # noqa: E402
import slicer  # noqa: E402

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
OUTPUT = "build/layout"

# one module a cell, each with draw(layout) returning its devices.Cell
CELLS = [slicer, integ, discrim]


def main(names):
    os.makedirs(OUTPUT, exist_ok=True)
    for module in CELLS:
        name = module.__name__
        if names and name not in names:
            continue
        print(f"drawing {name}")
        layout = devices.new_layout()
        cell = module.draw(layout)
        gds = os.path.join(OUTPUT, f"{name}.gds")
        devices.write(layout, cell, gds)
        devices.picture(gds, os.path.join("doc", f"layout_{name}.png"), PROPERTIES)
        print(f"wrote {gds} and doc/layout_{name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
