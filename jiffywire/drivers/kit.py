import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


# netlist and LEF flavour -> threshold tag in the Liberty file names
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
PROCESSES = ("tt", "ss", "ff")

# Liberty group -> (date, ending) of the one NLDM file per group that the
# ORFS asap7 platform's config.mk lists (BC/WC/TC_NLDM_LIB_FILES_T); some
# groups hold a second dated file at one corner (SIMPLE RVT FF has 211120
# and 250407), and these dates are the ones the flow reads. SEQ alone is
# not gzipped.
LIBERTY_DATES = {
    "AO": ("211120", ".lib.gz"),
    "OA": ("211120", ".lib.gz"),
    "INVBUF": ("220122", ".lib.gz"),
    "SIMPLE": ("211120", ".lib.gz"),
    "SEQ": ("220123", ".lib"),
}

LEF_DATE = "220121a"
CELL_SUFFIX = re.compile(r"^(?P<base>.+)_ASAP7_75t_(?P<flavour>R|L|SL)$")
# the drive after the last lower-case x: x1, x12f, xp5, x1p5, x2p67DC
_DRIVE = re.compile(r"^(?P<stem>.*?)x(?P<whole>\d+)?(?:p(?P<fraction>\d+))?(?P<suffix>[A-Za-z]*)$")


def _check_process(process):
    value = str(process).lower()
    if value not in PROCESSES:
        raise KitError(f"unknown process {process!r}: known are {', '.join(PROCESSES)}")
    return value


def _check_flavour(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour {flavour!r}: known are {', '.join(FLAVOURS)}")
    return flavour


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    platform: Path

    def _existing(self, path, what):
        if not path.is_file():
            raise KitError(f"kit {self.name}: no {what} {path}")
        return path

    def netlist(self, flavour):
        """The Calibre PEX netlist of one flavour (never the .cdl)."""
        flavour = _check_flavour(flavour)
        return self._existing(self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.sp", "netlist")

    def models(self, process):
        process = _check_process(process)
        return self._existing(self.root / "models" / "ngspice" / f"7nm_{process.upper()}.pm",
                              "model file")

    def osdi(self):
        return self._existing(self.root / "models" / "osdi" / "bsimcmg.osdi", "OSDI model")

    def liberty(self, group, flavour, process):
        if group not in LIBERTY_DATES:
            raise KitError(f"unknown Liberty group {group!r}: known are {', '.join(LIBERTY_DATES)}")
        tag = FLAVOURS[_check_flavour(flavour)]
        process = _check_process(process).upper()
        date, ending = LIBERTY_DATES[group]
        name = f"asap7sc7p5t_{group}_{tag}_{process}_nldm_{date}{ending}"
        return self._existing(self.platform / "lib" / "NLDM" / name, "Liberty")

    def lef(self, flavour):
        flavour = _check_flavour(flavour)
        return self._existing(self.platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_{LEF_DATE}.lef",
                              "LEF")

    def liberty_group(self, cell, flavour, process):
        """The group whose kit Liberty of this flavour and process holds
        `cell (<cell>) {`; exactly one must. Only says which header the cell
        shares; nothing is read from the cell itself."""
        found = []
        for group in LIBERTY_DATES:
            path = self.liberty(group, flavour, process)
            count = _liberty_cells(str(path), *_stamp(path)).get(cell, 0)
            found += [group] * count
        if len(found) != 1:
            where = ", ".join(found) if found else "none"
            raise KitError(f"kit {self.name}: cell {cell} is in {len(found)} {FLAVOURS[flavour]} "
                           f"{process.upper()} Liberty groups ({where}), one is needed")
        return found[0]


def find_kit(name="asap7", environ=None):
    environ = os.environ if environ is None else environ
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        if not environ.get(variable):
            raise KitError(f"kit {name}: {variable} is not set")
    root = Path(environ["PDK_ROOT"]) / name
    if not root.is_dir():
        raise KitError(f"kit {name}: no folder {root}")
    platform = Path(environ["FLOW_HOME"]) / "platforms" / name
    if not platform.is_dir():
        raise KitError(f"kit {name}: no platform folder {platform}")
    return Kit(name, root, platform)


def _stamp(path):
    status = path.stat()
    return status.st_mtime_ns, status.st_size


# starts with the literal, which keeps the scan fast; the byte before is
# checked apart, so that e.g. test_cell ( is no match
_CELL_GROUP = re.compile(rb"cell\s*\(\s*\"?([^\s\"()]+)\"?\s*\)\s*\{")
_NAME_BYTES = frozenset(b"abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ0123456789_.")
_CHUNK = 1 << 20
_OVERLAP = 4096


@functools.lru_cache(maxsize=64)
def _liberty_cells(path, mtime_ns, size):
    """Times each `cell (NAME) {` group opens in one Liberty file, gzipped
    or plain, read in chunks."""
    counts = {}
    opener = gzip.open if path.endswith(".gz") else open
    with opener(path, "rb") as stream:
        tail = b""
        while True:
            chunk = stream.read(_CHUNK)
            text = tail + chunk
            # matches starting in the overlap are left for the next round,
            # unless this is the last one
            cut = len(text) if not chunk else max(0, len(text) - _OVERLAP)
            for match in _CELL_GROUP.finditer(text):
                if match.start() >= cut:
                    break
                if match.start() and text[match.start() - 1] in _NAME_BYTES:
                    continue
                name = match.group(1).decode()
                counts[name] = counts.get(name, 0) + 1
            if not chunk:
                return counts
            tail = text[cut:]


def liberty_cells(path):
    """{cell: times its group opens} of one Liberty file."""
    path = Path(path)
    return _liberty_cells(str(path), *_stamp(path))


def cell_flavour(cell):
    match = CELL_SUFFIX.match(cell)
    if match is None:
        raise KitError(f"cell {cell}: no _ASAP7_75t_R, _L or _SL ending to take the flavour from")
    return match.group("flavour")


def drive_strength(cell):
    """The drive in the name: INVx1 -> 1, AOI22xp5 -> 0.5, NAND2x1p5 -> 1.5."""
    match = CELL_SUFFIX.match(cell)
    base = match.group("base") if match else cell
    drive = _DRIVE.match(base)
    if (drive is None or not drive.group("stem")
            or (drive.group("whole") is None and drive.group("fraction") is None)):
        raise KitError(f"cell {cell}: no drive strength like x1, xp5 or x1p5 in the name")
    value = float(f"{drive.group('whole') or 0}.{drive.group('fraction') or 0}")
    if value <= 0:
        raise KitError(f"cell {cell}: drive strength {value} is not positive")
    return value


# netlist conversion

@dataclass(frozen=True)
class Conversion:
    """What convert_cell changed. lines_copied counts every line of the
    copied subckt blocks, changed or not; the kit's licence comment lines
    and the two provenance lines at the top of the copy are not counted."""
    cell: str
    source: Path
    destination: Path
    ports: tuple
    transistors_renamed: int
    widths_dropped: int
    parasitic_subcircuits: int
    lines_copied: int


_ELEMENTS = "mrcx"
_WORDS = re.compile(r"(\s*)(\S+)")


def _fail(path, number, reason, text):
    raise KitError(f"{path} line {number}: {reason}: {text.rstrip()}")


def _words(text):
    """(leading whitespace, word) pairs of one physical line."""
    return _WORDS.findall(text)


def _statements(block, path):
    """Groups a block's (number, text) lines into statements: a list of
    (kind, lines) where kind is 'line' for comments and blanks, else
    'statement' whose lines are the first line and its continuations."""
    statements = []
    open_statement = False
    for number, text in block:
        if text.startswith("+"):
            if not open_statement:
                _fail(path, number, "continuation line in the wrong place", text)
            statements[-1][1].append((number, text))
        elif not text.strip() or text.startswith("*"):
            statements.append(("line", [(number, text)]))
            open_statement = False
        else:
            statements.append(("statement", [(number, text)]))
            open_statement = True
    return statements


def _tokens(lines):
    """Words of a statement outside the Calibre $-comments, with the line
    index each comes from."""
    tokens = []
    for index, (_, text) in enumerate(lines):
        body = text[1:] if index else text
        for _, word in _words(body):
            if word.startswith("$"):
                break
            tokens.append((index, word))
    return tokens


def _convert_transistor(lines, path):
    number, first = lines[0]
    tokens = _tokens(lines)
    widths = [t for t in tokens if t[1].lower().startswith("w=")]
    fins = [t for t in tokens if t[1].lower().startswith("nfin=")]
    positional = [word for _, word in tokens if "=" not in word]
    if len(positional) != 6:
        _fail(path, number, "transistor line without name, four nodes and a model", first)
    if len(widths) != 1:
        _fail(path, number, f"transistor line with {len(widths)} W= (one is needed)", first)
    if len(fins) != 1:
        _fail(path, number, f"transistor line with {len(fins)} nfin= (one is needed)", first)

    out = []
    for index, (_, text) in enumerate(lines):
        prefix, body = ("", text) if index == 0 else ("+", text[1:])
        words = _words(body)
        rebuilt = []
        comment = False
        for position, (space, word) in enumerate(words):
            comment = comment or word.startswith("$")
            if index == 0 and position == 0:
                word = "N" + word
            elif not comment and (index, word) == widths[0]:
                continue
            rebuilt.append(space + word)
        tail = body[len("".join(s + w for s, w in words)):]
        out.append(prefix + "".join(rebuilt) + tail)
    return out


def _subckt_name(lines, path):
    number, first = lines[0]
    tokens = [word for _, word in _tokens(lines)]
    if len(tokens) < 3:
        _fail(path, number, "instance line without name, nodes and subckt", first)
    return tokens[-1]


def _convert_block(block, cell, path):
    """Converted lines of one subckt block, its counts and the PM_ subckts
    it instantiates (name -> (line number, text))."""
    statements = _statements(block, path)
    out, renamed, dropped, instances = [], 0, 0, {}
    for position, (kind, lines) in enumerate(statements):
        number, first = lines[0]
        if kind == "line":
            out.append(first)
            continue
        lead = first.split()[0].lower()
        if position == 0:
            out += [text for _, text in lines]
            continue
        if lead == ".ends" and position == len(statements) - 1:
            out += [text for _, text in lines]
            continue
        letter = first[0].lower()
        if letter not in _ELEMENTS:
            _fail(path, number, f"element {first[0]!r} is not one of m, r, c, x", first)
        if letter == "m":
            out += _convert_transistor(lines, path)
            renamed += 1
            dropped += 1
        elif letter == "x":
            target = _subckt_name(lines, path)
            if not target.startswith(f"PM_{cell}%"):
                _fail(path, number, f"instance of {target}, not a parasitic subckt PM_{cell}%...",
                      first)
            instances.setdefault(target, (number, first))
            out += [text for _, text in lines]
        else:
            if len(_tokens(lines)) < 4:
                _fail(path, number, "element line without name, two nodes and a value", first)
            out += [text for _, text in lines]
    return out, renamed, dropped, instances


def _read_blocks(netlist_path, cell):
    """One streaming pass: the licence comment lines at the top, and the
    lines of the cell's subckt and of every PM_<cell>% subckt, each as a
    list of (number, text). Other cells are skipped line by line."""
    licence, blocks, order = [], {}, []
    prefix = f"PM_{cell}%"
    current = None
    at_top = True
    with open(netlist_path, encoding="utf-8", errors="replace") as stream:
        for number, text in enumerate(stream, 1):
            text = text.rstrip("\r\n")
            if at_top:
                if text.startswith("*"):
                    licence.append(text)
                    continue
                at_top = False
            words = text.split(None, 2)
            lead = words[0].lower() if words else ""
            if lead == ".subckt":
                if current is not None and current[0] is not None:
                    name, start = current[0], current[1][0]
                    _fail(netlist_path, start[0], f"subckt {name} is never closed", start[1])
                name = words[1] if len(words) > 1 else ""
                if name == cell or name.startswith(prefix):
                    if name in blocks:
                        _fail(netlist_path, number, f"subckt {name} defined twice", text)
                    current = (name, [(number, text)])
                else:
                    current = (None, None)
                continue
            if current is None or current[0] is None:
                if lead == ".ends":
                    current = None
                continue
            current[1].append((number, text))
            if lead == ".ends":
                blocks[current[0]] = current[1]
                order.append(current[0])
                current = None
    if current is not None and current[0] is not None:
        name, start = current[0], current[1][0]
        _fail(netlist_path, start[0], f"subckt {name} is never closed", start[1])
    return licence, blocks, order


def convert_cell(netlist_path, cell, destination):
    """Copies one cell of a kit PEX netlist for ngspice with the OSDI
    BSIM-CMG: the cell's subckt and each PM_<cell>% subckt it instantiates,
    every transistor renamed to start with N and its W= dropped (the OSDI
    model takes nfin), everything else as it stands."""
    netlist_path = Path(netlist_path)
    destination = Path(destination)
    if not netlist_path.is_file():
        raise KitError(f"no netlist {netlist_path}")
    licence, blocks, order = _read_blocks(netlist_path, cell)
    if cell not in blocks:
        raise KitError(f"{netlist_path}: no subckt {cell}")

    cell_lines, renamed, dropped, instances = _convert_block(blocks[cell], cell, netlist_path)
    header = _tokens(_statements(blocks[cell], netlist_path)[0][1])
    ports = tuple(word for _, word in header[2:] if "=" not in word)

    parasitics = []
    for name in order:
        if name == cell or name not in instances:
            continue
        lines, more_renamed, more_dropped, nested = _convert_block(blocks[name], cell, netlist_path)
        if nested:
            target, (number, text) = next(iter(nested.items()))
            _fail(netlist_path, number, f"parasitic subckt {name} instantiates {target}", text)
        renamed += more_renamed
        dropped += more_dropped
        parasitics.append(lines)
    for target, (number, text) in instances.items():
        if target not in blocks:
            _fail(netlist_path, number, f"instance of {target}, which is not defined", text)

    body = [line for lines in parasitics for line in lines] + cell_lines
    text = "\n".join(licence + [
        f"* {cell} from {netlist_path}, for ngspice with BSIM-CMG through OSDI:",
        "* transistors renamed to start with N and their width dropped (the model takes nfin)",
        ""] + body) + "\n"
    destination.parent.mkdir(parents=True, exist_ok=True)
    temporary = destination.with_name(f"{destination.name}.{os.getpid()}")
    temporary.write_text(text)
    temporary.replace(destination)
    return Conversion(cell, netlist_path, destination, ports, renamed, dropped, len(parasitics),
                      len(body))
