#==============================================================================
# access.py : li1 pin access points of a LEF macro
#==============================================================================

import functools
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit import KitError, kit_file

# Routing grid of the unithd site, nm
TRACK_X   = (230, 460)    # li1 and met2 tracks, offset and pitch
TRACK_Y   = (170, 340)    # met1 tracks
LANDING   = 85            # half side of the li1 square of L1M1_PR
VIA_MET1  = ((145, 115), (115, 145))    # half sides of the met1 of L1M1_PR and L1M1_PR_R
MET1_GAP  = 140           # m1.2

PIN_LAYER = "li1"
OBS_LAYER = "met1"
SUPPLY    = {"POWER", "GROUND"}
RAILS     = {"VPWR", "VGND", "VPB", "VNB"}
BLOCKS    = {"END", "MACRO", "PIN", "PORT", "OBS", "RECT", "POLYGON", "PATH", "VIA"}

# Top-level blocks passed over to END NAME, named by their keyword or by the word after it
OWN_END   = {"PROPERTYDEFINITIONS", "UNITS"}
NAMED_END = {"SITE", "VIARULE", "NONDEFAULTRULE"}
VIA_RULE  = {"VIARULE", "CUTSIZE", "LAYERS", "CUTSPACING", "ENCLOSURE", "ROWCOL", "ORIGIN", "OFFSET", "PATTERN"}

TOKEN  = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;"#]+|"')
NUMBER = re.compile(r"[-+]?(\d+(\.\d*)?|\.\d+)")


class AccessError(ValueError):
    pass


@dataclass
class Macro:
    name: str
    source: str
    size: tuple                                         # width, height in nm
    pins: dict = field(default_factory=dict)            # name -> Pin
    obstructions: dict = field(default_factory=dict)    # layer -> polygons


@dataclass
class Pin:
    name: str
    use: str | None = None
    shapes: dict = field(default_factory=dict)          # layer -> polygons

    @property
    def signal(self):
        if self.use is None:
            return self.name not in RAILS
        return self.use not in SUPPLY


#------------------------------------------------------------------------------
# Tokens
#------------------------------------------------------------------------------

class Tokens:
    """LEF words with their line numbers, comments dropped."""

    def __init__(self, text, source):
        self.source = source
        self.words = self._scan(text)
        self.line = 0

    def _scan(self, text):
        # The whole text is scanned at once, so that a quoted string may span lines
        line, at = 1, 0
        for match in TOKEN.finditer(text):
            line += text.count("\n", at, match.start())
            at = match.start()
            if not match.group().startswith("#"):
                yield line, match.group()

    def error(self, message, line=None):
        return AccessError(f"{self.source}:{line or self.line}: {message}")

    def next(self, within=None):
        """The next word; the end of the file is an error inside a block."""
        item = next(self.words, None)
        if item is None:
            if within:
                raise AccessError(f"{self.source}: the file ends inside {within}")
            return None
        self.line, word = item
        return word

    def statement(self, keyword, within):
        """The words of one statement up to its semicolon."""
        start, words = self.line, []
        while (word := self.next(within)) != ";":
            if word in BLOCKS:
                raise self.error(f"{keyword} has no ';' before {word} in {within}", start)
            words.append(word)
        return words

    def skip(self, name, within):
        """Pass over a block up to END name."""
        previous = None
        while (word := self.next(within)) != name or previous != "END":
            previous = word

    def end(self, name, within):
        label = self.next(within)
        if label != name:
            raise self.error(f"END {label} where END {name} was expected")


def nanometres(text, tokens, what, line=None):
    if not NUMBER.fullmatch(text):
        raise tokens.error(f"cannot read {text!r} as a coordinate in {what}", line)
    value = Decimal(text) * 1000
    if value != value.to_integral_value():
        raise tokens.error(f"{text} is off the 1 nm grid in {what}", line)
    return int(value)


#------------------------------------------------------------------------------
# Vias and layer widths
#------------------------------------------------------------------------------

@dataclass
class Via:
    name: str
    source: str
    shapes: dict          # layer -> polygons about the via's origin
    rule: str | None      # VIARULE of a generated via, whose shapes are not read


@dataclass
class Context:
    """VIA and LAYER definitions that a MACRO may use: its own LEF's, then the technology LEF's."""
    vias: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)      # layer -> WIDTH in nm
    techlef: str | Path | None = None               # None: the kit's, through layout/kit.py

    def technology(self, need):
        try:
            if self.techlef is None:
                self.techlef = kit_file("techlef")
            return technology(str(self.techlef))
        except (AccessError, KitError) as error:
            raise AccessError(f"{need} the technology LEF, which cannot be read: {error}") from None

    def via(self, name):
        if name in self.vias:
            return self.vias[name]
        found = self.technology("is not defined in this LEF and needs")
        if name not in found.vias:
            raise AccessError(f"is defined neither in this LEF nor in {found.source}")
        return found.vias[name]

    def width(self, layer):
        if layer in self.widths:
            return self.widths[layer]
        found = self.technology(f"the WIDTH of {layer} needs")
        if layer not in found.widths:
            raise AccessError(f"{layer} has no WIDTH in {found.source}")
        return found.widths[layer]


@dataclass
class Technology:
    source: str
    vias: dict
    widths: dict


@functools.lru_cache(maxsize=4)
def technology(path):
    """VIA and LAYER definitions of a technology LEF."""
    _, context = _read(read_lef(path), (), path, None)
    return Technology(path, context.vias, context.widths)


#------------------------------------------------------------------------------
# Parser
#------------------------------------------------------------------------------

def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: no such LEF file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"{path}: cannot be read as text: {error}") from None


def parse_macros(text, names=None, source="LEF", techlef=None):
    """Named MACROs of a LEF text, or all of them, in one pass; the rest are passed over. A VIA or a PATH
    without WIDTH in a MACRO takes its definition from this LEF or else from the technology LEF."""
    macros, _ = _read(text, names, source, techlef)
    for name in names or []:
        if name not in macros:
            raise AccessError(f"{source}: no MACRO {name}")
    if not macros:
        raise AccessError(f"{source}: no MACRO")
    return macros


def parse_macro(text, name, source="LEF", techlef=None):
    return parse_macros(text, [name], source, techlef)[name]


def read_macro(path, name, techlef=None):
    """One MACRO from a LEF file."""
    return parse_macro(read_lef(path), name, str(path), techlef)


def _read(text, names, source, techlef):
    tokens, macros, context = Tokens(text, source), {}, Context(techlef=techlef)
    while (word := tokens.next()) is not None:
        if word in OWN_END:
            tokens.skip(word, word)
        elif word in NAMED_END:
            name = tokens.next(word)
            tokens.skip(name, f"{word} {name}")
        elif word == "LAYER":
            name = tokens.next(word)
            width = _layer_width(tokens, name)
            if width is not None:
                context.widths[name] = width
        elif word == "VIA":
            name = tokens.next(word)
            if name in context.vias:
                raise tokens.error(f"VIA {name} is defined twice")
            context.vias[name] = _via_definition(tokens, name)
        elif word == "MACRO":
            name = tokens.next("MACRO")
            if name in macros:
                raise tokens.error(f"MACRO {name} appears twice")
            if names is None or name in names:
                macros[name] = _macro(tokens, name, context)
            else:
                tokens.skip(name, f"MACRO {name}")
    return macros, context


def _layer_width(tokens, name):
    """WIDTH of a LAYER definition, None where it gives none."""
    within, width = f"LAYER {name}", None
    while (word := tokens.next(within)) != "END":
        start = tokens.line
        values = tokens.statement(word, within)
        if word == "WIDTH":
            width = _width(tokens, values, within, start)
    tokens.end(name, within)
    return width


def _via_definition(tokens, name):
    within, shapes, layer, rule = f"VIA {name}", {}, None, None
    word = tokens.next(within)
    if word == "DEFAULT":
        word = tokens.next(within)
    while word != "END":
        start = tokens.line
        values = tokens.statement(word, within)
        if word == "LAYER":
            layer = _layer_name(tokens, values, within, start)
        elif word in ("RECT", "POLYGON"):
            shapes.setdefault(_layer_set(tokens, layer, word, within, start), []).append(
                _polygon(tokens, word, values, within, start))
        elif word == "VIARULE":
            rule = " ".join(values)
        elif word in VIA_RULE or word in ("RESISTANCE", "PROPERTY"):
            pass
        else:
            raise tokens.error(f"{word} is not read in {within}", start)
        word = tokens.next(within)
    tokens.end(name, within)
    return Via(name, tokens.source, shapes, rule)


def _macro(tokens, name, context):
    within = f"MACRO {name}"
    size, origin, pins, obstructions = None, (0, 0), {}, {}
    while True:
        word = tokens.next(within)
        if word == "END":
            tokens.end(name, within)
            break
        if word == "SIZE":
            values = tokens.statement(word, within)
            if len(values) != 3 or values[1] != "BY":
                raise tokens.error(f"garbled SIZE in {within}: {' '.join(values)!r}")
            size = tuple(nanometres(value, tokens, f"SIZE of {within}") for value in values[::2])
        elif word == "ORIGIN":
            values = tokens.statement(word, within)
            if len(values) != 2:
                raise tokens.error(f"garbled ORIGIN in {within}: {' '.join(values)!r}")
            origin = tuple(nanometres(value, tokens, f"ORIGIN of {within}") for value in values)
        elif word == "PIN":
            pin = _pin(tokens, tokens.next(within), within, context)
            if pin.name in pins:
                raise tokens.error(f"PIN {pin.name} appears twice in {within}")
            pins[pin.name] = pin
        elif word == "OBS":
            _geometry(tokens, f"OBS of {within}", obstructions, context)
        elif word == "DENSITY":
            while tokens.next(within) != "END":
                pass
        else:
            tokens.statement(word, within)
    if size is None:
        raise AccessError(f"{tokens.source}: {within} has no SIZE")

    # Shapes move by ORIGIN to sit on the placement point
    if origin != (0, 0):
        for layers in [pin.shapes for pin in pins.values()] + [obstructions]:
            for polygons in layers.values():
                polygons[:] = [[(x + origin[0], y + origin[1]) for x, y in points] for points in polygons]
    return Macro(name, tokens.source, size, pins, obstructions)


def _pin(tokens, name, macro, context):
    within = f"PIN {name} of {macro}"
    pin = Pin(name)
    while True:
        word = tokens.next(within)
        if word == "END":
            tokens.end(name, within)
            return pin
        if word == "USE":
            values = tokens.statement(word, within)
            if len(values) != 1:
                raise tokens.error(f"garbled USE in {within}")
            pin.use = values[0].upper()
        elif word == "PORT":
            _geometry(tokens, within, pin.shapes, context)
        else:
            tokens.statement(word, within)


def _geometry(tokens, within, shapes, context):
    """LAYER, WIDTH, RECT, POLYGON, PATH and VIA statements of a PORT or OBS, up to its END."""
    layer, width = None, None
    while True:
        word = tokens.next(within)
        if word == "END":
            return
        start = tokens.line
        values = tokens.statement(word, within)
        if word == "LAYER":
            layer, width = _layer_name(tokens, values, within, start), None
        elif word == "WIDTH":
            _layer_set(tokens, layer, word, within, start)
            width = _width(tokens, values, within, start)
        elif word in ("RECT", "POLYGON"):
            shapes.setdefault(_layer_set(tokens, layer, word, within, start), []).append(
                _polygon(tokens, word, values, within, start))
        elif word == "PATH":
            _layer_set(tokens, layer, word, within, start)
            shapes.setdefault(layer, []).extend(_path(tokens, values, layer, width, within, start, context))
        elif word == "VIA":
            for via_layer, polygons in _via(tokens, values, within, start, context).items():
                shapes.setdefault(via_layer, []).extend(polygons)
        elif word == "CLASS":
            pass
        else:
            raise tokens.error(f"{word} is not read in {within}", start)


#------------------------------------------------------------------------------
# Statements
#------------------------------------------------------------------------------

def _layer_name(tokens, values, within, start):
    if not values:
        raise tokens.error(f"LAYER without a name in {within}", start)
    return values[0]


def _layer_set(tokens, layer, word, within, start):
    if layer is None:
        raise tokens.error(f"{word} before any LAYER in {within}", start)
    return layer


def _width(tokens, values, within, start):
    text = " ".join(["WIDTH"] + values)
    if len(values) != 1:
        raise tokens.error(f"garbled WIDTH in {within}: {text!r}", start)
    width = nanometres(values[0], tokens, f"{within}: {text!r}", start)
    if width <= 0:
        raise tokens.error(f"WIDTH must be above zero in {within}: {text!r}", start)
    return width


def _shape_values(tokens, word, values, within, start):
    """The coordinates of a RECT, POLYGON, PATH or VIA, MASK dropped."""
    if values[:1] == ["MASK"]:
        values = values[2:]
    if values[:1] == ["ITERATE"]:
        raise tokens.error(f"{word} ITERATE is not read in {within}", start)
    return values


def _polygon(tokens, word, values, within, start):
    text = " ".join([word] + values)
    values = _shape_values(tokens, word, values, within, start)
    if word == "RECT" and len(values) != 4 or word == "POLYGON" and (len(values) < 6 or len(values) % 2):
        raise tokens.error(f"garbled {word} in {within}: {text!r}", start)
    numbers = [nanometres(value, tokens, f"{within}: {text!r}", start) for value in values]
    if word == "POLYGON":
        return list(zip(numbers[0::2], numbers[1::2]))
    left, right = sorted(numbers[0::2])
    bottom, top = sorted(numbers[1::2])
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


def _path(tokens, values, layer, width, within, start, context):
    """Rectangles of a PATH, each segment widened and extended by half the width; one point is a square."""
    text = " ".join(["PATH"] + values)
    values = _shape_values(tokens, "PATH", values, within, start)
    if len(values) < 2 or len(values) % 2:
        raise tokens.error(f"garbled PATH in {within}: {text!r}", start)
    numbers = [nanometres(value, tokens, f"{within}: {text!r}", start) for value in values]
    points = list(zip(numbers[0::2], numbers[1::2]))

    if width is None:
        try:
            width = context.width(layer)
        except AccessError as error:
            raise tokens.error(f"PATH on {layer} in {within} has no WIDTH statement, and {error}", start) from None
    if width % 2:
        raise tokens.error(f"PATH on {layer} in {within}: a width of {width} nm puts its edges off the 1 nm grid",
                           start)

    half, rectangles = width // 2, []
    for (x1, y1), (x2, y2) in zip(points, points[1:]) if len(points) > 1 else [(points[0], points[0])]:
        if x1 != x2 and y1 != y2:
            raise tokens.error(f"PATH in {within} has a segment from ({x1 / 1000:g}, {y1 / 1000:g}) to "
                               f"({x2 / 1000:g}, {y2 / 1000:g}) that is neither horizontal nor vertical, which "
                               f"is not read: {text!r}", start)
        left, right = min(x1, x2) - half, max(x1, x2) + half
        bottom, top = min(y1, y2) - half, max(y1, y2) + half
        rectangles.append([(left, bottom), (right, bottom), (right, top), (left, top)])
    return rectangles


def _via(tokens, values, within, start, context):
    """Shapes of a placed VIA, layer -> polygons."""
    text = " ".join(["VIA"] + values)
    values = _shape_values(tokens, "VIA", values, within, start)
    if len(values) != 3:
        raise tokens.error(f"garbled VIA in {within}: {text!r}", start)
    x, y = (nanometres(value, tokens, f"{within}: {text!r}", start) for value in values[:2])
    name = values[2]
    try:
        via = context.via(name)
    except AccessError as error:
        raise tokens.error(f"VIA {name} in {within} {error}", start) from None
    if via.rule is not None:
        raise tokens.error(f"VIA {name} in {within} is generated by VIARULE {via.rule} in {via.source}, "
                           f"whose shapes are not read", start)
    if not via.shapes:
        raise tokens.error(f"VIA {name} in {within} has no shapes in {via.source}", start)
    return {layer: [[(px + x, py + y) for px, py in points] for points in polygons]
            for layer, polygons in via.shapes.items()}


#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

def region(polygons):
    merged = db.Region()
    for points in polygons:
        merged.insert(db.Polygon([db.Point(x, y) for x, y in points]))
    merged.merge()
    return merged


def grid(low, high, track):
    """Track positions from low to high inclusive."""
    offset, pitch = track
    first = offset + pitch * max(0, -((offset - low) // pitch))
    return range(first, high + 1, pitch)


def signal_pins(macro):
    return [pin for pin in macro.pins.values() if pin.signal]


def pin_points(macro, pin):
    """Grid points of one pin whose landing square lies on the pin's li1 and where the
    met1 of the via, in one of its two turns, keeps m1.2 from every other met1 shape."""
    if not pin.shapes.get(PIN_LAYER):
        raise AccessError(f"{macro.source}: PIN {pin.name} of MACRO {macro.name} has no {PIN_LAYER} shape")
    shapes = region(pin.shapes[PIN_LAYER])
    blockers = region(macro.obstructions.get(OBS_LAYER, []))
    for other in macro.pins.values():
        if other is not pin:
            blockers += region(other.shapes.get(OBS_LAYER, []))
    box = shapes.bbox()
    width, height = macro.size
    points = []
    for x in grid(max(0, box.left), min(width, box.right), TRACK_X):
        for y in grid(max(0, box.bottom), min(height, box.top), TRACK_Y):
            landing = db.Region(db.Box(x - LANDING, y - LANDING, x + LANDING, y + LANDING))
            if not (landing - shapes).is_empty():
                continue
            for half_x, half_y in VIA_MET1:
                pad = db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y))
                if (pad & blockers).is_empty() and pad.separation_check(blockers, MET1_GAP).is_empty():
                    points.append((x, y))
                    break
    return points


def access_points(macro):
    """Access points of every signal pin, pin name -> [(x, y) nm]."""
    return {pin.name: pin_points(macro, pin) for pin in signal_pins(macro)}


def obstruction_area(macro, layer=OBS_LAYER):
    """Area in um2 of the merged OBS shapes on one layer."""
    return region(macro.obstructions.get(layer, [])).area() / 1e6


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: access.py FILE.lef [MACRO ...]", file=sys.stderr)
        return 2
    path, names = argv[0], argv[1:] or None
    missing = []
    try:
        macros = parse_macros(read_lef(path), names, path)
        for name in names or macros:
            macro = macros[name]
            for pin, points in access_points(macro).items():
                print(f"{name} {pin} {len(points)}")
                if not points:
                    missing.append(f"{name} pin {pin}")
            print(f"{name} OBS {OBS_LAYER} {obstruction_area(macro):.4f} um2")
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 2
    for pin in missing:
        print(f"access: {pin} has no access point", file=sys.stderr)
    if missing:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
