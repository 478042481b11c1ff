#==============================================================================
# layout.py : layout of the d2s family
#==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from dcvsl import build

HERE = Path(__file__).parent

# fn riser, the pair to ground, cn
PLAN = [("fn", "riser"), "NA", ("VGND",), "NAN", ("cn",)]


def main(out):
    name = "oprix_dcvsl__d2s_1"
    build(name, HERE / f"{name}.cdl", PLAN, Path(out) / f"{name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
