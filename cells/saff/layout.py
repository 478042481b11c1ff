#==============================================================================
# layout.py : layout of the saff family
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
    "oprix_dcvsl__saff_1": {
        "p": [None, "PD", "PCS~", "|", "PCR", None, "PS~", None, None, "|", "PR", "PQS.0~", "PQS.1", "PQF~", "|",
              "PNF~", "PNR.0", "PNR.1~"],
        "n": ["ND", "|", "NI", "NT.0", "NT.1~", "NIN~", "|", "NS", "NK1", "NK2", "NR~", "|", "NQS", None, "NQF",
              "NNF~", "NNR~", None],
        "slack": 50,
        "patience": {"rounds": 150, "stall": 25, "growth": 1.2},
    },
}


def main(out):
    for name, order in ORDERS.items():
        build(name, HERE / f"{name}.cdl", Path(out) / f"{name}.gds", order)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
