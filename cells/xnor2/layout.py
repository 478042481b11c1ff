#==============================================================================
# layout.py : layout of the xnor2 family
#==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from dcvsl import build

HERE = Path(__file__).parent

# Function branches between two fn risers, then complement branches between two cn contacts.
# Each input has a finger in each network; the joins nest A over B_N over A_N, and B crosses
# them in li1.
PLAN = [("fn", "riser"), "NA", (None,), "NB", ("VGND",), "NBN", (None,), "NAN", ("fn", "riser"), ("break",),
        ("cn",), "NB2", (None,), "NAN2", ("VGND",), "NBN2", (None,), "NA2", ("cn",)]
JOINS = {"A": ("poly", 0), "B_N": ("poly", 1), "A_N": ("poly", 2), "B": ("li",)}


def main(out):
    name = "oprix_dcvsl__xnor2_1"
    build(name, HERE / f"{name}.cdl", PLAN, Path(out) / f"{name}.gds", JOINS)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
