"""LEF reader."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r'"[^"\n]*"|;|[^\s;]+')


class LefReadError(Exception):
    """A LEF file that cannot be read, with its file and line."""


@dataclass
class Pin:
    name: str
    line: int
    direction: str = None
    use: str = None
    shape: str = None
    shapes: list = field(default_factory=list)

    @property
    def signal(self):
        """True for a signal pin. LEF takes a pin without USE as a signal pin."""
        return self.use in (None, "SIGNAL")


@dataclass
class Macro:
    name: str
    path: Path
    line: int
    cell_class: str = None
    size: tuple = None
    site: str = None
    symmetry: str = None
    pins: dict = field(default_factory=dict)
    obs: list = field(default_factory=list)


@dataclass
class Site:
    name: str
    line: int
    cell_class: str = None
    size: tuple = None
    symmetry: str = None


@dataclass
class Layer:
    name: str
    line: int
    type: str = None
    direction: str = None
    pitch: float = None
    offset: float = None
    width: float = None
    spacing: float = None
    spacing_table: list = field(default_factory=list)
    area: float = None
    enclosures: list = field(default_factory=list)


@dataclass
class Via:
    name: str
    line: int
    default: bool
    shapes: list = field(default_factory=list)


@dataclass
class Library:
    path: Path
    macros: dict = field(default_factory=dict)
    sites: dict = field(default_factory=dict)
    layers: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)
    via_rules: dict = field(default_factory=dict)
    units: int = None
    grid: float = None


class _Parser:
    def __init__(self, path, text):
        self.path = path
        self.tokens = []
        for number, line in enumerate(text.splitlines(), 1):
            for match in TOKEN.finditer(line):
                if match.group().startswith("#"):
                    break
                self.tokens.append((match.group(), number))
        self.index = 0
        self.last_line = max(1, len(text.splitlines()))

    def error(self, line, message):
        return LefReadError(f"{self.path}:{line}: {message}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, self.last_line)

    def take(self, what):
        word, line = self.peek()
        if word is None:
            raise self.error(line, f"the file ends where {what} was expected")
        self.index += 1
        return word, line

    def statement(self):
        """The words of one statement up to its semicolon, and the line it starts on."""
        words, start = [], self.peek()[1]
        while True:
            word, line = self.peek()
            if word is None:
                raise self.error(start, f"{' '.join(words[:4])} has no ';' before the end of the file")
            self.index += 1
            if word == ";":
                return words, start
            words.append(word)

    def number(self, word, line, keyword):
        try:
            value = float(word)
        except ValueError:
            raise self.error(line, f"{keyword}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise self.error(line, f"{keyword}: {word!r} is not a finite number")
        return value

    def numbers(self, words, line, count):
        keyword = words[0]
        if len(words) != count + 1:
            raise self.error(line, f"{keyword} takes {count} value(s), not {len(words) - 1}: {' '.join(words)}")
        return [self.number(word, line, keyword) for word in words[1:]]

    def name(self, words, line):
        if len(words) != 2:
            raise self.error(line, f"{words[0]} takes one name, not {len(words) - 1}: {' '.join(words)}")
        return words[1]

    def size(self, words, line):
        if len(words) != 4 or words[2] != "BY":
            raise self.error(line, f"SIZE must read SIZE width BY height, not {' '.join(words)}")
        width, height = self.number(words[1], line, "SIZE"), self.number(words[3], line, "SIZE")
        if width <= 0 or height <= 0:
            raise self.error(line, f"SIZE {words[1]} BY {words[3]} is not positive")
        return width, height

    def rect(self, words, line):
        x0, y0, x1, y1 = self.numbers(words, line, 4)
        if x0 == x1 or y0 == y1:
            raise self.error(line, f"RECT {' '.join(words[1:])} has no area")
        return min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)

    def once(self, record, attribute, value, line, keyword):
        if getattr(record, attribute) not in (None, []):
            raise self.error(line, f"{keyword} is given twice")
        setattr(record, attribute, value)

    def end(self, kind, name, line):
        """Consume END name of a block, or refuse a mismatched END."""
        word, end_line = self.take(f"END {name}")
        closing, _ = self.take(f"the name after END of {kind} {name}")
        if closing != name:
            raise self.error(end_line, f"END {closing} does not close {kind} {name} (line {line})")

    def block_end(self, kind, name, line):
        word, _ = self.peek()
        if word is None:
            raise self.error(line, f"{kind} {name} has no END before the end of the file")
        return word == "END"

    # Geometry of PORT, OBS and VIA
    def shapes(self, kind, name, line, target):
        layer = None
        while not self.block_end(kind, name, line):
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword == "LAYER":
                layer = self.name(words, start)
            elif keyword == "RECT":
                if layer is None:
                    raise self.error(start, f"RECT in {kind} {name} comes before any LAYER")
                target.append((layer, self.rect(words, start)))
            elif keyword == "POLYGON":
                raise self.error(start, f"POLYGON in {kind} {name} is not read, only RECT shapes are")
            else:
                raise self.error(start, f"unknown statement {keyword} in {kind} {name}")

    # Blocks
    def pin(self, macro, line):
        name, _ = self.take("a pin name")
        if name in macro.pins:
            raise self.error(line, f"PIN {name} is given twice in MACRO {macro.name}")
        pin = macro.pins[name] = Pin(name, line)
        while not self.block_end("PIN", name, line):
            word, start = self.peek()
            if word == "PORT":
                self.index += 1
                self.shapes("PORT of pin", name, start, pin.shapes)
                self.take("END of PORT")
                continue
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword in ("DIRECTION", "USE", "SHAPE"):
                self.once(pin, keyword.lower(), self.name(words, start), start, keyword)
            elif keyword in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                self.numbers(words, start, 1)
            else:
                raise self.error(start, f"unknown statement {keyword} in PIN {name}")
        self.end("PIN", name, line)

    def macro(self, library, line):
        name, _ = self.take("a macro name")
        if name in library.macros:
            raise self.error(line, f"MACRO {name} is given twice")
        macro = library.macros[name] = Macro(name, self.path, line)
        while not self.block_end("MACRO", name, line):
            word, start = self.peek()
            if word == "PIN":
                self.index += 1
                self.pin(macro, start)
                continue
            if word == "OBS":
                self.index += 1
                self.shapes("OBS of", name, start, macro.obs)
                self.take("END of OBS")
                continue
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword == "CLASS" and len(words) in (2, 3):
                self.once(macro, "cell_class", " ".join(words[1:]), start, keyword)
            elif keyword == "SIZE":
                self.once(macro, "size", self.size(words, start), start, keyword)
            elif keyword == "SITE":
                self.once(macro, "site", self.name(words, start), start, keyword)
            elif keyword == "SYMMETRY" and len(words) > 1:
                self.once(macro, "symmetry", " ".join(words[1:]), start, keyword)
            elif keyword == "ORIGIN":
                if self.numbers(words, start, 2) != [0, 0]:
                    raise self.error(start, f"ORIGIN {' '.join(words[1:])} is not read, only ORIGIN 0 0 is")
            elif keyword == "FOREIGN" and len(words) in (2, 4):
                if len(words) == 4 and self.numbers(words[1:], start, 2) != [0, 0]:
                    raise self.error(start, f"FOREIGN offset {' '.join(words[2:])} is not read, only 0 0 is")
            else:
                raise self.error(start, f"unknown or malformed statement {' '.join(words) or ';'} in MACRO {name}")
        self.end("MACRO", name, line)

    def site(self, library, line):
        name, _ = self.take("a site name")
        site = library.sites[name] = Site(name, line)
        while not self.block_end("SITE", name, line):
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword == "CLASS":
                self.once(site, "cell_class", self.name(words, start), start, keyword)
            elif keyword == "SIZE":
                self.once(site, "size", self.size(words, start), start, keyword)
            elif keyword == "SYMMETRY" and len(words) > 1:
                self.once(site, "symmetry", " ".join(words[1:]), start, keyword)
            else:
                raise self.error(start, f"unknown statement {keyword} in SITE {name}")
        self.end("SITE", name, line)

    def spacing_table(self, layer, words, line):
        """Rows (width, [spacing by parallel run length]) of a PARALLELRUNLENGTH table."""
        if len(words) < 2 or words[1] != "PARALLELRUNLENGTH" or "WIDTH" not in words:
            raise self.error(line, f"SPACINGTABLE of {layer.name} is not a PARALLELRUNLENGTH table")
        first = words.index("WIDTH")
        lengths = [self.number(word, line, "PARALLELRUNLENGTH") for word in words[2:first]]
        rest = words[first:]
        if not lengths or len(rest) % (len(lengths) + 2):
            raise self.error(line, f"SPACINGTABLE of {layer.name} has rows of the wrong length")
        rows = []
        for start in range(0, len(rest), len(lengths) + 2):
            row = rest[start:start + len(lengths) + 2]
            if row[0] != "WIDTH":
                raise self.error(line, f"SPACINGTABLE of {layer.name}: {row[0]!r} where WIDTH was expected")
            values = [self.number(word, line, "SPACINGTABLE") for word in row[1:]]
            rows.append((values[0], values[1:]))
        return rows

    def layer(self, library, line):
        name, _ = self.take("a layer name")
        if name in library.layers:
            raise self.error(line, f"LAYER {name} is given twice")
        layer = library.layers[name] = Layer(name, line)
        while not self.block_end("LAYER", name, line):
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword in ("TYPE", "DIRECTION"):
                self.once(layer, keyword.lower(), self.name(words, start), start, keyword)
            elif keyword in ("PITCH", "OFFSET", "WIDTH", "SPACING", "AREA"):
                self.once(layer, keyword.lower(), self.numbers(words, start, 1)[0], start, keyword)
            elif keyword == "SPACINGTABLE":
                self.once(layer, "spacing_table", self.spacing_table(layer, words, start), start, keyword)
            elif keyword == "ENCLOSURE" and len(words) == 4 and words[1] in ("BELOW", "ABOVE"):
                layer.enclosures.append((words[1], *self.numbers(words[1:], start, 2)))
            else:
                raise self.error(start, f"unknown or malformed statement {' '.join(words) or ';'} in LAYER {name}")
        self.end("LAYER", name, line)

    def via(self, library, line):
        name, _ = self.take("a via name")
        default = self.peek()[0] == "DEFAULT"
        if default:
            self.index += 1
        if name in library.vias:
            raise self.error(line, f"VIA {name} is given twice")
        via = library.vias[name] = Via(name, line, default)
        self.shapes("VIA", name, line, via.shapes)
        self.end("VIA", name, line)

    def via_rule(self, library, line):
        name, _ = self.take("a via rule name")
        kind, _ = self.take(f"GENERATE after VIARULE {name}")
        if kind != "GENERATE":
            raise self.error(line, f"VIARULE {name} {kind} is not read, only GENERATE rules are")
        rule = library.via_rules[name] = []
        while not self.block_end("VIARULE", name, line):
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword == "LAYER":
                rule.append(self.name(words, start))
            elif keyword == "ENCLOSURE":
                self.numbers(words, start, 2)
            elif keyword == "RECT":
                self.rect(words, start)
            elif keyword == "SPACING" and len(words) == 4 and words[2] == "BY":
                self.numbers([words[0], words[1], words[3]], start, 2)
            else:
                raise self.error(start, f"unknown or malformed statement {' '.join(words) or ';'} in VIARULE {name}")
        self.end("VIARULE", name, line)

    def units(self, library, line):
        while not self.block_end("UNITS", "", line):
            words, start = self.statement()
            if len(words) != 3 or words[:2] != ["DATABASE", "MICRONS"]:
                raise self.error(start, f"unknown statement {' '.join(words) or ';'} in UNITS")
            library.units = int(self.number(words[2], start, "DATABASE MICRONS"))
        self.take("END UNITS")
        closing, end_line = self.take("UNITS after END")
        if closing != "UNITS":
            raise self.error(end_line, f"END {closing} does not close UNITS (line {line})")

    def library(self):
        library = Library(self.path)
        if not self.tokens:
            raise self.error(1, "the file holds no LEF statement")
        blocks = {"MACRO": self.macro, "SITE": self.site, "LAYER": self.layer, "VIA": self.via,
                  "VIARULE": self.via_rule, "UNITS": self.units}
        while True:
            word, line = self.peek()
            if word is None:
                raise self.error(line, "the file has no END LIBRARY, so it may be cut short")
            if word in blocks:
                self.index += 1
                blocks[word](library, line)
                continue
            if word == "END":
                self.index += 1
                closing, _ = self.take("LIBRARY after END")
                if closing != "LIBRARY":
                    raise self.error(line, f"END {closing} outside any block")
                if self.peek()[0] is not None:
                    raise self.error(self.peek()[1], "text after END LIBRARY")
                return library
            words, start = self.statement()
            keyword = words[0] if words else ";"
            if keyword == "VERSION":
                self.numbers(words, start, 1)
            elif keyword in ("BUSBITCHARS", "DIVIDERCHAR") and len(words) == 2 and words[1].startswith('"'):
                pass
            elif keyword == "MANUFACTURINGGRID":
                library.grid = self.numbers(words, start, 1)[0]
            else:
                raise self.error(start, f"unknown or malformed statement {' '.join(words) or ';'}")


def read(path):
    """The library of one LEF file, or a LefReadError naming the file and line."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise LefReadError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise LefReadError(f"{path}: is a folder, not a LEF file") from None
    except OSError as error:
        raise LefReadError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        line = path.read_bytes()[:error.start].count(b"\n") + 1
        raise LefReadError(f"{path}:{line}: not UTF-8 text") from None
    return _Parser(path, text).library()
