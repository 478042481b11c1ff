#==============================================================================
# access.py : li1 pin access points of a LEF macro
#==============================================================================

import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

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
BLOCKS    = {"END", "MACRO", "PIN", "PORT", "OBS", "RECT", "POLYGON"}

TOKEN  = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+|"')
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
        for number, line in enumerate(text.splitlines(), 1):
            for match in TOKEN.finditer(line):
                if not match.group().startswith("#"):
                    yield number, match.group()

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


def nanometres(text, tokens, what, line=None):
    if not NUMBER.fullmatch(text):
        raise tokens.error(f"cannot read {text!r} as a coordinate in {what}", line)
    value = Decimal(text) * 1000
    if value != value.to_integral_value():
        raise tokens.error(f"{text} is off the 1 nm grid in {what}", line)
    return int(value)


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


def parse_macros(text, names=None, source="LEF"):
    """Named MACROs of a LEF text, or all of them, in one pass; the rest are passed over."""
    tokens, macros = Tokens(text, source), {}
    while (word := tokens.next()) is not None:
        if word == "PROPERTYDEFINITIONS":
            tokens.skip(word, word)
        elif word == "MACRO":
            name = tokens.next("MACRO")
            if name in macros:
                raise tokens.error(f"MACRO {name} appears twice")
            if names is None or name in names:
                macros[name] = _macro(tokens, name)
            else:
                tokens.skip(name, f"MACRO {name}")
    for name in names or []:
        if name not in macros:
            raise AccessError(f"{source}: no MACRO {name}")
    if not macros:
        raise AccessError(f"{source}: no MACRO")
    return macros


def parse_macro(text, name, source="LEF"):
    return parse_macros(text, [name], source)[name]


def read_macro(path, name):
    """One MACRO from a LEF file."""
    return parse_macro(read_lef(path), name, str(path))


def _macro(tokens, name):
    within = f"MACRO {name}"
    size, origin, pins, obstructions = None, (0, 0), {}, {}
    while True:
        word = tokens.next(within)
        if word == "END":
            label = tokens.next(within)
            if label != name:
                raise tokens.error(f"END {label} where END {name} was expected")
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
            pin = _pin(tokens, tokens.next(within), within)
            if pin.name in pins:
                raise tokens.error(f"PIN {pin.name} appears twice in {within}")
            pins[pin.name] = pin
        elif word == "OBS":
            _geometry(tokens, f"OBS of {within}", obstructions)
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


def _pin(tokens, name, macro):
    within = f"PIN {name} of {macro}"
    pin = Pin(name)
    while True:
        word = tokens.next(within)
        if word == "END":
            label = tokens.next(within)
            if label != name:
                raise tokens.error(f"END {label} where END {name} was expected")
            return pin
        if word == "USE":
            values = tokens.statement(word, within)
            if len(values) != 1:
                raise tokens.error(f"garbled USE in {within}")
            pin.use = values[0].upper()
        elif word == "PORT":
            _geometry(tokens, within, pin.shapes)
        else:
            tokens.statement(word, within)


def _geometry(tokens, within, shapes):
    """LAYER, RECT and POLYGON statements of a PORT or OBS, up to its END."""
    layer = None
    while True:
        word = tokens.next(within)
        if word == "END":
            return
        start = tokens.line
        values = tokens.statement(word, within)
        if word == "LAYER":
            if not values:
                raise tokens.error(f"LAYER without a name in {within}", start)
            layer = values[0]
        elif word in ("RECT", "POLYGON"):
            text = " ".join([word] + values)
            if values[:1] == ["MASK"]:
                values = values[2:]
            if layer is None:
                raise tokens.error(f"{word} before any LAYER in {within}", start)
            if word == "RECT" and len(values) != 4 or word == "POLYGON" and (len(values) < 6 or len(values) % 2):
                raise tokens.error(f"garbled {word} in {within}: {text!r}", start)
            numbers = [nanometres(value, tokens, f"{within}: {text!r}", start) for value in values]
            if word == "RECT":
                left, right = sorted(numbers[0::2])
                bottom, top = sorted(numbers[1::2])
                points = [(left, bottom), (right, bottom), (right, top), (left, top)]
            else:
                points = list(zip(numbers[0::2], numbers[1::2]))
            shapes.setdefault(layer, []).append(points)
        elif word in ("CLASS", "WIDTH"):
            pass
        else:
            # A VIA or PATH would need the tech LEF or the wire width, so it stops the read
            raise tokens.error(f"{word} is not read in {within}", start)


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
