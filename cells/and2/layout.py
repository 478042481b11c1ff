#==============================================================================
# layout.py : layout of the and2 family
#==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
from dcvsl import build

HERE = Path(__file__).parent

# Column orders, found by layout/search.py or written out column by column, which the placer
# checks against the CDL. A trailing ~ puts a finger's source on the left, | separates
# diffusion strips, and slack widens every column pitch (nm) to give the router room.
ORDERS = {
    "oprix_dcvsl__and2_1": {
        "p": ["PC", None, "PX.1~", "PX.0", "PXN.0~", None, "PXN.1", "PF~"],
        "n": ["NBN~", "NAN", "NX~", None, "|", "NXN", "NB~", None, "NA~"],
        "slack": 50,
    },
}


def main(out):
    for name, order in ORDERS.items():
        build(name, HERE / f"{name}.cdl", Path(out) / f"{name}.gds", order)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
