#==============================================================================
# draw.py : drawing primitives for oprix_dcvsl row cells
#==============================================================================

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

RULES = Path(__file__).with_name("rules.toml")
LIMIT_UM = 10.0
GDS_LAYERS = 255

REQUIRED = {
    "layer": ["nwell", "nwell_pin", "nwell_label", "pwell_label", "pwell_pin", "diff", "poly", "licon", "li",
              "li_pin", "li_label", "mcon", "met1", "met1_pin", "met1_label", "nsdm", "psdm", "npc",
              "standardc", "boundary", "hvtp"],
    "rule": ["diff_width", "diff_space", "poly_width", "poly_space", "poly_diff_space", "diff_past_gate",
             "poly_past_diff", "licon_size", "licon_space", "diff_around_licon", "diff_around_licon_end",
             "poly_around_licon", "poly_around_licon_end", "licon_gate_space", "poly_licon_ndiff",
             "poly_licon_pdiff", "npc_around_licon", "npc_diff_licon_space", "li_width", "li_space",
             "li_around_licon_end", "li_area", "mcon_size", "mcon_space", "met1_width", "met1_space",
             "met1_around_mcon", "met1_around_mcon_end", "met1_area",
             "nwell_around_pdiff", "ndiff_nwell_space", "implant_around_diff", "pgate_hvtp_space", "hvtp_width"],
    "template": ["site_width", "row_height", "met1_rail", "li_rail", "rail_mcon_pitch", "nwell_bottom",
                 "nwell_top", "nwell_overhang", "nsdm_bottom", "nsdm_top", "psdm_bottom", "psdm_top",
                 "ndiff_bottom", "gate_licon_y", "diff_edge", "poly_edge", "gate_length",
                 "track_x_offset", "track_x_pitch", "track_y_offset", "track_y_pitch", "grid"],
}
AREAS = {"li_area", "met1_area"}


class RuleError(ValueError):
    pass


#------------------------------------------------------------------------------
# Rule table
#------------------------------------------------------------------------------

@dataclass
class Rules:
    layer: dict
    rule: dict       # nm, or um2 for areas
    template: dict   # nm
    source: dict = field(default_factory=dict)

    def __getattr__(self, name):
        for table in ("rule", "template"):
            values = self.__dict__.get(table, {})
            if name in values:
                return values[name]
        raise AttributeError(name)

    # Halves of a size on the grid

    def half(self, size):
        """Half of size rounded up to the grid; a shape drawn this far each side of a grid
        point is on the grid and at least size wide."""
        return -(-size // (2 * self.grid)) * self.grid

    def edges(self, centre, size):
        """Both edges of a shape exactly size wide about centre, on the grid. A size of an
        odd number of grid steps puts the extra step on the high side."""
        low = size // 2 - size // 2 % self.grid
        return centre - low, centre - low + size

    def square(self, x, y, size):
        left, right = self.edges(x, size)
        bottom, top = self.edges(y, size)
        return left, bottom, right, top


def load_rules(path=RULES):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table") from None
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"{path}: not readable as TOML: {error}") from None

    rules = Rules({}, {}, {})
    for section, names in REQUIRED.items():
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise RuleError(f"{path}: section [{section}] is missing")
        for name in names:
            if name not in entries:
                raise RuleError(f"{path}: entry {section}.{name} is missing")
            entry = entries[name]
            where = f"{path}: {section}.{name}"
            if not isinstance(entry, dict) or not isinstance(entry.get("rule"), str) or not entry["rule"].strip():
                raise RuleError(f"{where} must name the kit rule it encodes")
            rules.source[name] = entry["rule"]
            if section == "layer":
                rules.layer[name] = _gds_pair(where, entry.get("gds"))
            else:
                value = _number(where, entry.get("value"))
                getattr(rules, section)[name] = _checked(where, name, section, value)
    grid = rules.template["grid"]
    if grid <= 0:
        raise RuleError(f"{path}: template.grid = {grid / 1000:g} must be above zero")
    for section in ("rule", "template"):
        for name, value in getattr(rules, section).items():
            if name not in AREAS and value % grid:
                raise RuleError(f"{path}: {section}.{name} = {value / 1000:g} is off the {grid / 1000:g} um grid")
    return rules


def _gds_pair(where, value):
    if (not isinstance(value, list) or len(value) != 2 or not all(type(part) is int for part in value)
            or not all(0 <= part <= GDS_LAYERS for part in value)):
        raise RuleError(f"{where}: gds must be [layer, datatype], each 0 to {GDS_LAYERS}, not {value!r}")
    return tuple(value)


def _number(where, value):
    if type(value) not in (int, float) or not math.isfinite(value):
        raise RuleError(f"{where}: value must be a number, not {value!r}")
    return float(value)


def _checked(where, name, section, value):
    if section == "rule" and value <= 0:
        raise RuleError(f"{where} = {value:g} must be above zero")
    if abs(value) > LIMIT_UM:
        raise RuleError(f"{where} = {value:g} is beyond {LIMIT_UM:g} um")
    if name in AREAS:
        return value
    nm = value * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise RuleError(f"{where} = {value:g} is finer than 1 nm")
    return round(nm)


#------------------------------------------------------------------------------
# Layout
#------------------------------------------------------------------------------

def box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Cell:
    """One row cell in nm, drawn into a klayout.db layout."""

    def __init__(self, name, sites, rules=None):
        self.rules = rules or load_rules()
        self.name = name
        self.sites = sites
        self.width = sites * self.rules.site_width
        self.height = self.rules.row_height
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.nets = {}

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*self.rules.layer[layer]))

    def rect(self, layer, x1, y1, x2, y2):
        shape = box(x1, y1, x2, y2)
        if shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"{self.name}: empty {layer} shape {shape}")
        self.shapes(layer).insert(shape)
        return shape

    def label(self, layer, text, x, y):
        self.shapes(layer).insert(db.Text(text, db.Trans(db.Point(x, y))))

    def region(self, layer):
        return db.Region(self.shapes(layer))

    # Template

    def template(self, strip):
        r, w, h = self.rules, self.width, self.height
        first = r.half(r.rail_mcon_pitch)
        for y, net in ((0, "VGND"), (h, "VPWR")):
            self.rect("met1", 0, y - r.half(r.met1_rail), w, y + r.half(r.met1_rail))
            self.rect("li", 0, y - r.half(r.li_rail), w, y + r.half(r.li_rail))
            for x in range(first, w, r.rail_mcon_pitch):
                self.rect("mcon", *r.square(x, y, r.mcon_size))
            self.rect("met1_pin", 0, y - r.half(r.met1_rail), w, y + r.half(r.met1_rail))
            self.label("met1_label", net, first, y)
        self.rect("nwell", -r.nwell_overhang, r.nwell_bottom, w + r.nwell_overhang, r.nwell_top)
        self.rect("nsdm", 0, r.nsdm_bottom, w, r.nsdm_top)
        self.rect("psdm", 0, r.psdm_bottom, w, r.psdm_top)
        # Kit cells carry hvtp to the row edge, so a strip along ours keeps hvtp.1 and hvtp.2
        # where rows of mixed cells meet.
        self.rect("hvtp", 0, strip[0], w, strip[1])
        self.rect("standardc", 0, 0, w, h)
        self.rect("boundary", 0, 0, w, h)
        self.rect("nwell_pin", *r.square(first, h, r.mcon_size))
        self.label("nwell_label", "VPB", first, h)
        self.rect("pwell_pin", *r.square(first, 0, r.mcon_size))
        self.label("pwell_label", "VNB", first, 0)

    # Devices

    def poly(self, x, y1, y2):
        left, right = self.rules.edges(x, self.rules.gate_length)
        return self.rect("poly", left, y1, right, y2)

    def gate_pad(self, x):
        """A poly contact in the band between the rows; returns the li pad over it."""
        r = self.rules
        y = r.gate_licon_y
        half = r.half(r.licon_size)
        left, right = r.edges(x, r.licon_size)
        self.rect("licon", left, y, right, y + r.licon_size)
        self.rect("poly", x - half - r.poly_around_licon, y - r.poly_around_licon_end,
                  x + half + r.poly_around_licon, y + r.licon_size + r.poly_around_licon_end)
        return self.rect("li", x - half, y - r.li_around_licon_end, x + half, y + r.licon_size + r.li_around_licon_end)

    def npc_band(self):
        r = self.rules
        y = r.gate_licon_y
        self.rect("npc", 0, y - r.npc_around_licon, self.width, y + r.licon_size + r.npc_around_licon)

    def pin(self, net, shape, layer="li"):
        self.rect(f"{layer}_pin", shape.left, shape.bottom, shape.right, shape.top)
        centre = shape.center()
        self.label(f"{layer}_label", net, centre.x, centre.y)

    # Output

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
