#==============================================================================
# test_layout.py : cell GDS against the row template
#==============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).with_name("cases")
GDS = ROOT / "build" / "gds"
DRAWING = ("rules.toml", "draw.py", "dcvsl.py", "place.py", "route.py")   # the Makefile's sources of every GDS
sys.path.insert(0, str(ROOT / "layout"))
from dcvsl import read_cdl
from draw import load_rules

RULES = load_rules()

FAMILIES = sorted(path.parent.name for path in (ROOT / "cells").glob("*/layout.py"))

#------------------------------------------------------------------------------
# Template in nm
#------------------------------------------------------------------------------

SITE        = 460
HEIGHT      = 2720
MET1_RAIL   = 480
LI_RAIL     = 170
OVERHANG    = 190

NWELL       = (64, 20)
LI          = (67, 20)
POLY        = (66, 20)
MCON        = (67, 44)
MET1        = (68, 20)
NSDM        = (93, 44)
PSDM        = (94, 20)
STANDARDC   = (81, 4)
BOUNDARY    = (235, 4)

# port: pin layer, label layer, drawn layer under the label
SIGNAL      = ((67, 16), (67, 5),  LI)
PORTS = {
    "VPWR": ((68, 16),  (68, 5),  MET1),
    "VGND": ((68, 16),  (68, 5),  MET1),
    "VPB":  ((64, 16),  (64, 5),  NWELL),
    "VNB":  ((122, 16), (64, 59), None),
}


#------------------------------------------------------------------------------
# Built cells
#------------------------------------------------------------------------------

class Built:
    def __init__(self, family, out):
        cdl = sorted((ROOT / "cells" / family).glob("oprix_dcvsl__*.cdl"))[0]
        subckt = next(line for line in cdl.read_text().splitlines() if line.upper().startswith(".SUBCKT"))
        self.name, *self.ports = subckt.split()[1:]

        self.layout = db.Layout()
        self.layout.read(str(Path(out) / f"{self.name}.gds"))
        self.top = self.layout.top_cell()
        self.width = self.region(BOUNDARY).bbox().width()

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.layout.layer(*layer))).merged()

    def labels(self, layer, text):
        shapes = self.top.shapes(self.layout.layer(*layer)).each()
        return [shape.text.trans.disp for shape in shapes if shape.is_text() and shape.text.string == text]


@pytest.fixture(scope="module")
def built():
    # The cells route for up to a minute each, so the tests read what make gds drew
    missing = [family for family in FAMILIES if not any(GDS.glob(f"oprix_dcvsl__{family}_*.gds"))]
    assert not missing, f"no GDS of {', '.join(missing)} in {GDS}; run make gds"
    stale = [family for family in FAMILIES if _older(family)]
    assert not stale, f"the GDS of {', '.join(stale)} is older than its sources; run make gds"
    return {family: Built(family, GDS) for family in FAMILIES}


def _older(family):
    sources = [*(ROOT / "cells" / family).glob("*"), *(ROOT / "layout" / name for name in DRAWING)]
    drawn = min(path.stat().st_mtime for path in GDS.glob(f"oprix_dcvsl__{family}_*.gds"))
    return any(path.stat().st_mtime > drawn for path in sources)


@pytest.fixture(params=FAMILIES)
def cell(request, built):
    return built[request.param]


def covers(region, point):
    return any(polygon.inside(db.Point(point.x, point.y)) for polygon in region.each())


def same(region, box):
    return (region ^ db.Region(box)).is_empty()


#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

def test_top_cell_is_the_subcircuit(cell):
    assert cell.top.name == cell.name


def test_width_is_whole_sites(cell):
    assert cell.width > 0 and cell.width % SITE == 0


def test_every_port_has_pin_and_label(cell):
    for port in cell.ports:
        pin, label, drawn = PORTS.get(port, SIGNAL)
        points = cell.labels(label, port)
        assert points, f"{cell.name}: no {port} label on {label}"
        for point in points:
            assert covers(cell.region(pin), point), f"{cell.name}: {port} label off its pin on {pin}"
            if drawn:
                assert covers(cell.region(drawn), point), f"{cell.name}: {port} label off {drawn}"


def test_template_layers(cell):
    w = cell.width
    assert same(cell.region(NWELL), db.Box(-OVERHANG, 1305, w + OVERHANG, 2910))
    assert same(cell.region(NSDM), db.Box(0, -190, w, 1015))
    assert same(cell.region(PSDM), db.Box(0, 1355, w, 2910))
    assert same(cell.region(STANDARDC), db.Box(0, 0, w, HEIGHT))
    assert same(cell.region(BOUNDARY), db.Box(0, 0, w, HEIGHT))


def test_rails(cell):
    w = cell.width
    for y in (0, HEIGHT):
        met1 = db.Box(0, y - MET1_RAIL // 2, w, y + MET1_RAIL // 2)
        assert same(cell.region(MET1).interacting(db.Region(met1)), met1), f"{cell.name}: met1 rail at {y}"

        # li risers merge into the li rail, so the rail need only be covered
        li = db.Box(0, y - LI_RAIL // 2, w, y + LI_RAIL // 2)
        assert (db.Region(li) - cell.region(LI)).is_empty(), f"{cell.name}: li rail at {y}"


def test_poly_spacing_rule_is_met(cell):
    poly = cell.region(POLY)
    assert poly.space_check(RULES.poly_space).is_empty(), f"{cell.name}: poly closer than poly.2"


def test_no_met1_beyond_the_rails_but_the_listed_straps(cell):
    # met1 closes what li1 and poly cannot; every piece stays between the rails
    met1 = cell.region(MET1)
    inner = met1 - db.Region(db.Box(0, -MET1_RAIL // 2, cell.width, MET1_RAIL // 2)) \
                 - db.Region(db.Box(0, HEIGHT - MET1_RAIL // 2, cell.width, HEIGHT + MET1_RAIL // 2))
    for polygon in inner.each():
        box = polygon.bbox()
        assert box.bottom > MET1_RAIL // 2 and box.top < HEIGHT - MET1_RAIL // 2, f"{cell.name}: met1 strap on a rail"


def test_some_cell_draws_poly_at_exactly_its_spacing(built):
    # The spacing fault lowers poly.2 in the rule table; it is caught only if some pair of
    # poly shapes is drawn at exactly the rule.
    exact = [cell.name for cell in built.values() if not cell.region(POLY).space_check(RULES.poly_space + 1).is_empty()]
    assert exact


#------------------------------------------------------------------------------
# Netlist reader
#------------------------------------------------------------------------------

def test_read_cdl_rejects_garbled_device():
    with pytest.raises(ValueError, match=r"garbled_device\.cdl:6: not a device line"):
        read_cdl(CASES / "garbled_device.cdl")


def test_read_cdl_rejects_device_without_width():
    with pytest.raises(ValueError, match=r"no_width\.cdl:6: a device needs w, l"):
        read_cdl(CASES / "no_width.cdl")


def test_read_cdl_rejects_setting_without_value():
    with pytest.raises(ValueError, match=r"setting_without_value\.cdl:6: device settings are NAME=VALUE"):
        read_cdl(CASES / "setting_without_value.cdl")
