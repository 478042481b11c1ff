#==============================================================================
# layout.py : layout of the ao21 family
#==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from dcvsl import build

HERE = Path(__file__).parent

# series A2-A1 with B1 beside fn, then the complement as two series branches around cn
PLAN = [("VGND",), "NA2", (None,), "NA1", ("fn", "riser"), "NB1", ("VGND",),
        "NB1NA", (None,), "NA1N", ("cn",), "NA2N", (None,), "NB1NB", ("VGND",)]
JOINS = {"B1_N": ("poly", 0)}


def main(out):
    name = "oprix_dcvsl__ao21_1"
    build(name, HERE / f"{name}.cdl", PLAN, Path(out) / f"{name}.gds", JOINS)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
