#==============================================================================
# kit.py : paths into the process kit under PDK_ROOT
#==============================================================================

import os
import sys
from pathlib import Path

KITS = {"sky130A"}
FILES = {
    "magicrc": "libs.tech/magic/sky130A.magicrc",
    "techlef": "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef",
    "models": "libs.tech/combined/sky130.lib.spice",
    "gds": "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    "liberty": "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib",
}


class KitError(ValueError):
    pass


def kit_file(what, pdk=None, root=None):
    """The path of one kit file, for the kit that PDK names under PDK_ROOT."""
    pdk = pdk or os.environ.get("PDK", "sky130A")
    root = root or os.environ.get("PDK_ROOT")
    if pdk not in KITS:
        raise KitError(f"kit {pdk!r} is not supported; this library is drawn for {', '.join(sorted(KITS))}")
    if what not in FILES:
        raise KitError(f"no kit file is known as {what!r}")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / pdk / FILES[what]
    if not path.is_file():
        raise KitError(f"{path} is missing from the kit")
    return path


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: kit.py FILE [PDK]")
    try:
        print(kit_file(*sys.argv[1:]))
    except KitError as error:
        sys.exit(f"kit.py: {error}")
