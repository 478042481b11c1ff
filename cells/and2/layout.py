#==============================================================================
# layout.py : layout of the and2 family
#==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from dcvsl import build

HERE = Path(__file__).parent

# fn riser, series A-B to ground, then the parallel complement pair around cn
PLAN = [("fn", "riser"), "NA", (None,), "NB", ("VGND",), "NAN", ("cn",), "NBN", ("VGND",)]


def main(out):
    name = "oprix_dcvsl__and2_1"
    build(name, HERE / f"{name}.cdl", PLAN, Path(out) / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
