import gzip
import math
import re
from dataclasses import dataclass, field, fields
from pathlib import Path
from types import MappingProxyType


class LibertyHeaderError(ValueError):
    pass


UNITS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
         "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
              "slew_derate_from_library")
NOMINAL = ("nom_process", "nom_temperature", "nom_voltage")
TEMPLATE_GROUPS = ("lu_table_template", "power_lut_template")


@dataclass(frozen=True)
class Template:
    """One lu_table_template or power_lut_template; a one-dimensional
    template has no variable_2 and index_2."""
    name: str
    variable_1: str
    index_1: tuple
    variable_2: str = None
    index_2: tuple = None


@dataclass(frozen=True)
class Header:
    library: str
    time_unit: str
    capacitive_load_unit: tuple
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_temperature: float
    nom_voltage: float
    voltage_map: tuple
    delay_model: str
    lu_table_template: tuple
    power_lut_template: tuple
    path: str = field(default="", compare=False)

    @property
    def name(self):
        return self.library

    @property
    def templates(self):
        """Every template of both kinds by name."""
        return MappingProxyType({t.name: t for t in self.lu_table_template + self.power_lut_template})

    def voltage(self, supply):
        for name, value in self.voltage_map:
            if name == supply:
                return value
        raise LibertyHeaderError(f"{self.path}: no voltage_map entry for {supply}")


def compare_headers(a, b):
    """Names of the units and thresholds in which two headers differ."""
    return [name for name in UNITS + THRESHOLDS if getattr(a, name) != getattr(b, name)]


# reading

_TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t]*\r?\n)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<string>"[^"\n]*")
  | (?P<open_string>")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+|\\)
""", re.S | re.X)
_CELL_LINE = re.compile(r"^\s*cell\s*\(")
_UNIT = re.compile(r"^\d+(?:\.\d*)?[A-Za-z]+$")


@dataclass
class _Token:
    kind: str
    text: str
    line: int


def _header_text(path):
    """Lines of the file up to, and with, the first line that opens a
    cell group; the whole file if none does."""
    opener = gzip.open if str(path).endswith(".gz") else open
    lines = []
    try:
        with opener(path, "rt", encoding="utf-8", errors="replace") as stream:
            for line in stream:
                lines.append(line)
                if _CELL_LINE.match(line):
                    break
    except OSError as error:
        raise LibertyHeaderError(f"{path}: cannot read: {error}") from None
    return "".join(lines)


def _tokens(text, path):
    tokens, line = [], 1
    for match in _TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "open_comment":
            raise LibertyHeaderError(f"{path}: line {line}: comment never closed")
        if kind == "open_string":
            raise LibertyHeaderError(f"{path}: line {line}: string never closed")
        if kind in ("string", "punct", "word"):
            tokens.append(_Token(kind, value, line))
        line += value.count("\n")
    tokens.append(_Token("end", "", line))
    return tokens


@dataclass
class _Statement:
    """An attribute or group: simple (`name : value ;`), complex
    (`name (args) ;`) or group (`name (args) { body }`)."""
    kind: str
    name: str
    line: int
    value: object = None
    args: tuple = ()
    body: list = None


class _Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.position = 0
        self.path = path

    def peek(self, ahead=0):
        return self.tokens[min(self.position + ahead, len(self.tokens) - 1)]

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def fail(self, token, what):
        raise LibertyHeaderError(f"{self.path}: line {token.line}: {what}")

    def expect(self, text, context):
        token = self.take()
        if token.text != text or token.kind != "punct":
            shown = token.text or "end of header"
            self.fail(token, f"{context}: {text!r} expected, {shown!r} found")
        return token

    def arguments(self, context):
        self.expect("(", context)
        args, current = [], []
        while True:
            token = self.take()
            if token.kind == "end":
                self.fail(token, f"{context}: argument list never closed")
            if token.text == ")" and token.kind == "punct":
                break
            if token.text == "," and token.kind == "punct":
                args.append(" ".join(current))
                current = []
                continue
            if token.kind == "punct":
                self.fail(token, f"{context}: {token.text!r} inside an argument list")
            current.append(token.text[1:-1] if token.kind == "string" else token.text)
        if current or args:
            args.append(" ".join(current))
        return tuple(args)

    def statement(self, groups):
        """One statement; `groups` names the enclosing groups, innermost
        last, for messages."""
        token = self.take()
        if token.kind != "word":
            self.fail(token, f"in {groups[-1]}: attribute or group name expected, "
                             f"{token.text or 'end of header'!r} found")
        name = token.text
        after = self.peek()
        if after.kind == "punct" and after.text == ":":
            self.take()
            value = self.take()
            if value.kind not in ("word", "string"):
                self.fail(value, f"{name}: value expected, {value.text or 'end of header'!r} found")
            self.semicolon()
            text = value.text[1:-1] if value.kind == "string" else value.text
            return _Statement("simple", name, token.line, value=text)
        if after.kind == "punct" and after.text == "(":
            args = self.arguments(name)
            brace = self.peek()
            if brace.kind == "punct" and brace.text == "{":
                self.take()
                label = f"{name} ({', '.join(args)})"
                return _Statement("group", name, token.line, args=args,
                                  body=self.body(groups + [label], token))
            self.semicolon()
            return _Statement("complex", name, token.line, args=args)
        self.fail(after, f"{name}: ':' or '(' expected, {after.text or 'end of header'!r} found")

    def semicolon(self):
        """Takes the ; that ends an attribute, where there is one."""
        token = self.peek()
        if token.kind == "punct" and token.text == ";":
            self.take()

    def body(self, groups, opening):
        statements = []
        while True:
            token = self.peek()
            if token.kind == "punct" and token.text == "}":
                self.take()
                return statements
            if token.kind == "end" or (token.kind == "word" and token.text == "cell"
                                       and self.peek(1).text == "("):
                self.fail(opening, f"group {groups[-1]} is never closed")
            statement = self.statement(groups)
            if groups[-1].split(" (")[0] in TEMPLATE_GROUPS and statement.kind == "group":
                self.fail(opening, f"group {groups[-1]} is never closed "
                                   f"(it holds group {statement.name})")
            statements.append(statement)

    def library(self):
        """The library's name and its statements up to the first cell."""
        token = self.take()
        if token.text != "library":
            self.fail(token, f"'library' expected, {token.text or 'end of file'!r} found")
        args = self.arguments("library")
        if len(args) != 1 or not args[0]:
            self.fail(token, "library: one name expected")
        self.expect("{", "library")
        statements = []
        while True:
            ahead = self.peek()
            if ahead.kind == "end":
                self.fail(token, f"library {args[0]} is never closed and holds no cell")
            if ahead.kind == "punct" and ahead.text == "}":
                break
            if ahead.kind == "word" and ahead.text == "cell" and self.peek(1).text == "(":
                break
            statements.append(self.statement([f"library ({args[0]})"]))
        return args[0], statements


def _number(path, line, name, text, low=-math.inf, high=math.inf):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyHeaderError(f"{path}: line {line}: {name}: {text!r} is not a number") from None
    if not math.isfinite(value) or not low <= value <= high:
        raise LibertyHeaderError(f"{path}: line {line}: {name}: {value} is outside {low} to {high}")
    return value


def _index(path, line, name, args):
    if len(args) != 1:
        raise LibertyHeaderError(f"{path}: line {line}: {name}: one quoted list expected")
    values = tuple(_number(path, line, name, part.strip()) for part in args[0].split(","))
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyHeaderError(f"{path}: line {line}: {name}: {args[0]!r} is not increasing")
    return values


def _once(path, name, found):
    """The one value of an attribute given once, or more than once alike."""
    if not found:
        raise LibertyHeaderError(f"{path}: {name} is missing")
    first_line, first = found[0]
    for line, value in found[1:]:
        if value != first:
            raise LibertyHeaderError(f"{path}: line {line}: {name} given again as {value!r}, "
                                     f"line {first_line} gave {first!r}")
    return first


def _template(path, statement):
    context = f"{statement.name} ({', '.join(statement.args)})"
    if len(statement.args) != 1 or not statement.args[0]:
        raise LibertyHeaderError(f"{path}: line {statement.line}: {statement.name}: one name expected")
    values = {}
    for part in statement.body:
        if part.name not in ("variable_1", "variable_2", "index_1", "index_2"):
            raise LibertyHeaderError(f"{path}: line {part.line}: {context}: "
                                     f"{part.name} is not read here")
        wanted = "simple" if part.name.startswith("variable") else "complex"
        if part.kind != wanted:
            raise LibertyHeaderError(f"{path}: line {part.line}: {context}: {part.name} garbled")
        value = part.value if wanted == "simple" else _index(path, part.line, f"{context} {part.name}",
                                                             part.args)
        if part.name in values and values[part.name] != value:
            raise LibertyHeaderError(f"{path}: line {part.line}: {context}: {part.name} given twice")
        values[part.name] = value
    for number in ("1", "2"):
        have = [f"{what}_{number}" in values for what in ("variable", "index")]
        if number == "1" and not all(have):
            missing = [f"{w}_1" for w, h in zip(("variable", "index"), have) if not h]
            raise LibertyHeaderError(f"{path}: line {statement.line}: {context}: "
                                     f"{', '.join(missing)} missing")
        if any(have) and not all(have):
            raise LibertyHeaderError(f"{path}: line {statement.line}: {context}: variable_2 "
                                     "and index_2 must come together")
    return Template(statement.args[0], values["variable_1"], values["index_1"],
                    values.get("variable_2"), values.get("index_2"))


def read_header(path):
    """The header of one Liberty file, gzipped or plain."""
    path = Path(path)
    if not path.is_file():
        raise LibertyHeaderError(f"{path}: no such file")
    parser = _Parser(_tokens(_header_text(path), path), path)
    library, statements = parser.library()

    simple, complex_, templates = {}, {}, {kind: {} for kind in TEMPLATE_GROUPS}
    for statement in statements:
        if statement.kind == "simple":
            simple.setdefault(statement.name, []).append((statement.line, statement.value))
        elif statement.kind == "complex":
            complex_.setdefault(statement.name, []).append((statement.line, statement.args))
        elif statement.name in TEMPLATE_GROUPS:
            template = _template(path, statement)
            known = templates[statement.name].get(template.name)
            if known is not None and known != template:
                raise LibertyHeaderError(f"{path}: line {statement.line}: {statement.name} "
                                         f"{template.name} given twice with different contents")
            templates[statement.name][template.name] = template
    both = set(templates["lu_table_template"]) & set(templates["power_lut_template"])
    if both:
        raise LibertyHeaderError(f"{path}: template {sorted(both)[0]} is both an "
                                 "lu_table_template and a power_lut_template")

    values = {"library": library, "path": str(path)}
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
                 "leakage_power_unit"):
        unit = _once(path, name, simple.get(name, []))
        if not _UNIT.match(unit):
            raise LibertyHeaderError(f"{path}: {name}: {unit!r} is not a unit like 1ps")
        values[name] = unit
    load = _once(path, "capacitive_load_unit", complex_.get("capacitive_load_unit", []))
    if len(load) != 2 or not re.fullmatch(r"[A-Za-z]+", load[1]):
        raise LibertyHeaderError(f"{path}: capacitive_load_unit: {load!r} is not like (1,ff)")
    scale = _number(path, complex_["capacitive_load_unit"][0][0], "capacitive_load_unit", load[0])
    if scale <= 0:
        raise LibertyHeaderError(f"{path}: capacitive_load_unit: {load[0]} is not positive")
    values["capacitive_load_unit"] = (scale, load[1])

    for name in THRESHOLDS + NOMINAL:
        found = [(line, _number(path, line, name, text)) for line, text in simple.get(name, [])]
        values[name] = _once(path, name, found)
    for name in THRESHOLDS[:-1]:
        if not 0 <= values[name] <= 100:
            raise LibertyHeaderError(f"{path}: {name}: {values[name]} is not a percentage")
    if not 0 < values["slew_derate_from_library"] <= 1:
        raise LibertyHeaderError(f"{path}: slew_derate_from_library: "
                                 f"{values['slew_derate_from_library']} is not in (0, 1]")
    if values["nom_voltage"] <= 0:
        raise LibertyHeaderError(f"{path}: nom_voltage: {values['nom_voltage']} is not positive")

    supplies = {}
    for line, args in complex_.get("voltage_map", []):
        if len(args) != 2 or not args[0]:
            raise LibertyHeaderError(f"{path}: line {line}: voltage_map: {args!r} is not (name, volts)")
        volts = _number(path, line, f"voltage_map {args[0]}", args[1])
        if args[0] in supplies and supplies[args[0]] != volts:
            raise LibertyHeaderError(f"{path}: line {line}: voltage_map {args[0]} given again as "
                                     f"{volts}, before as {supplies[args[0]]}")
        supplies[args[0]] = volts
    if not supplies:
        raise LibertyHeaderError(f"{path}: voltage_map is missing")
    values["voltage_map"] = tuple(supplies.items())
    values["delay_model"] = _once(path, "delay_model", simple.get("delay_model", []))
    for kind in TEMPLATE_GROUPS:
        values[kind] = tuple(templates[kind].values())
    if not values["lu_table_template"]:
        raise LibertyHeaderError(f"{path}: lu_table_template is missing")
    return Header(**{f.name: values[f.name] for f in fields(Header)})


# pin capacitance of a written library

FARADS = {"ff": 1e-15, "pf": 1e-12}
PIN_CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
PIN_RANGES = ("rise_capacitance_range", "fall_capacitance_range")


@dataclass(frozen=True)
class PinCapacitance:
    """An input pin's `capacitance` (F), and the least and greatest of it,
    its rise and fall values and their ranges; OpenSTA takes the range's
    low end for min analysis."""
    cell: str
    pin: str
    capacitance: float
    least: float
    greatest: float


def _whole_text(path):
    opener = gzip.open if str(path).endswith(".gz") else open
    try:
        with opener(path, "rt", encoding="utf-8", errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise LibertyHeaderError(f"{path}: cannot read: {error}") from None


def _pin_capacitance(path, cell, pin, statements, scale):
    values, where = {}, f"cell {cell} pin {pin}"
    for statement in statements:
        if statement.name in PIN_CAPACITANCES:
            if statement.kind != "simple":
                raise LibertyHeaderError(f"{path}: line {statement.line}: {where}: "
                                         f"{statement.name} garbled")
            values.setdefault(statement.name, []).append(
                (statement.line, _number(path, statement.line, statement.name, statement.value, 0)))
        elif statement.name in PIN_RANGES:
            if statement.kind != "complex" or len(statement.args) != 2:
                raise LibertyHeaderError(f"{path}: line {statement.line}: {where}: "
                                         f"{statement.name} is not (low, high)")
            low, high = (_number(path, statement.line, statement.name, text, 0)
                         for text in statement.args)
            if high < low:
                raise LibertyHeaderError(f"{path}: line {statement.line}: {where}: "
                                         f"{statement.name} runs from {low} down to {high}")
            values.setdefault(statement.name, []).append((statement.line, low))
            values[statement.name].append((statement.line, high))
    if "capacitance" not in values:
        raise LibertyHeaderError(f"{path}: {where}: capacitance is missing")
    capacitance = _once(path, f"{where} capacitance", values["capacitance"])
    every = [value for found in values.values() for _, value in found]
    return PinCapacitance(cell, pin, capacitance * scale, min(every) * scale, max(every) * scale)


def read_pin_capacitance(path, cell, pin):
    """The capacitance of one input pin of one cell in a Liberty file,
    gzipped or plain, in the file's capacitive_load_unit turned into F."""
    header, body = _cell_body(path, cell)
    scale, unit = header.capacitive_load_unit
    if unit.lower() not in FARADS:
        raise LibertyHeaderError(f"{path}: capacitive_load_unit {unit} is not ff or pf")
    pins = [part for part in body if part.kind == "group" and part.name == "pin" and part.args == (pin,)]
    if len(pins) != 1:
        raise LibertyHeaderError(f"{path}: cell {cell} has {len(pins)} groups pin ({pin})")
    return _pin_capacitance(path, cell, pin, pins[0].body, scale * FARADS[unit.lower()])


def _cell_body(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LibertyHeaderError(f"{path}: no such file")
    header = read_header(path)
    parser = _Parser(_tokens(_whole_text(path), path), path)
    parser.library()
    while True:
        token = parser.peek()
        if token.kind == "end":
            raise LibertyHeaderError(f"{path}: library is never closed")
        if token.kind == "punct" and token.text == "}":
            break
        statement = parser.statement([f"library ({header.library})"])
        if statement.kind == "group" and statement.name == "cell" and statement.args == (cell,):
            return header, statement.body
    raise LibertyHeaderError(f"{path}: no cell {cell}")


def read_arc_delays(path, cell, pin):
    """{when: mean delay} of every timing group of `cell` from `pin`, the
    mean taken over every entry of its cell_rise and cell_fall tables, in
    the file's time unit; a group without a condition has the key None."""
    _, body = _cell_body(path, cell)
    delays = {}
    for output in (part for part in body if part.kind == "group" and part.name == "pin"):
        for timing in (part for part in output.body if part.kind == "group" and part.name == "timing"):
            simple = {part.name: part for part in timing.body if part.kind == "simple"}
            if "related_pin" not in simple or simple["related_pin"].value != pin:
                continue
            when = simple["when"].value if "when" in simple else None
            where = f"{path}: line {timing.line}: cell {cell} timing from {pin}"
            if when in delays:
                raise LibertyHeaderError(f"{where}: condition {when} given twice")
            values = []
            for name in ("cell_rise", "cell_fall"):
                tables = [part for part in timing.body if part.kind == "group" and part.name == name]
                if len(tables) != 1:
                    raise LibertyHeaderError(f"{where}: {len(tables)} {name} tables")
                rows = [part for part in tables[0].body if part.name == "values"]
                if len(rows) != 1 or rows[0].kind != "complex":
                    raise LibertyHeaderError(f"{where}: {name} has no values")
                values += [_number(path, rows[0].line, name, text.strip())
                           for row in rows[0].args for text in row.split(",")]
            delays[when] = sum(values) / len(values)
    if not delays:
        raise LibertyHeaderError(f"{path}: cell {cell} has no timing group from {pin}")
    return delays


# delay and transition tables of one arc

ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"


@dataclass(frozen=True)
class ArcTable:
    """One table of an arc with index_1 the input slew and index_2 the
    load, in the file's units; values[i][j] belongs to slews[i] and
    loads[j]."""
    name: str
    slews: tuple
    loads: tuple
    values: tuple


@dataclass(frozen=True)
class ArcTables:
    cell: str
    pin: str
    output: str
    when: str
    header: Header
    tables: MappingProxyType


def _table_values(path, table, where):
    rows = [part for part in table.body if part.name == "values"]
    if len(rows) != 1 or rows[0].kind != "complex" or not rows[0].args:
        raise LibertyHeaderError(f"{path}: line {table.line}: {where}: {table.name} has no "
                                 "values")
    return tuple(tuple(_number(path, rows[0].line, f"{where} {table.name}", text.strip())
                       for text in row.split(","))
                 for row in rows[0].args)


def _arc_table(path, header, table, where):
    if table.kind != "group" or len(table.args) != 1:
        raise LibertyHeaderError(f"{path}: line {table.line}: {where}: {table.name} garbled")
    template = {t.name: t for t in header.lu_table_template}.get(table.args[0])
    if template is None:
        raise LibertyHeaderError(f"{path}: line {table.line}: {where}: {table.name} names no "
                                 f"lu_table_template {table.args[0]!r}")
    variables = (template.variable_1, template.variable_2)
    if variables[0] == LOAD_VARIABLE and variables[1] in SLEW_VARIABLES:
        swapped = True
    elif variables[0] in SLEW_VARIABLES and variables[1] == LOAD_VARIABLE:
        swapped = False
    else:
        raise LibertyHeaderError(f"{path}: line {table.line}: {where}: {table.name} on template "
                                 f"{template.name} of {', '.join(map(str, variables))}, not the "
                                 "input slew and the output load")

    indices = {"index_1": template.index_1, "index_2": template.index_2}
    for part in table.body:
        if part.name in indices:
            if part.kind != "complex":
                raise LibertyHeaderError(f"{path}: line {part.line}: {where}: {table.name} "
                                         f"{part.name} garbled")
            indices[part.name] = _index(path, part.line, f"{where} {table.name} {part.name}",
                                        part.args)
    values = _table_values(path, table, where)
    first, second = indices["index_1"], indices["index_2"]
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise LibertyHeaderError(f"{path}: line {table.line}: {where}: {table.name} values are "
                                 f"not {len(first)} by {len(second)}, as its index")
    if swapped:
        first, second = second, first
        values = tuple(zip(*values))
    return ArcTable(table.name, first, second, values)


def read_arc_tables(path, cell, pin, when=None, output=None):
    """cell_rise, cell_fall, rise_transition and fall_transition of the
    combinational timing group of `cell` from input `pin` under `when`
    (None for the group without a condition), on output pin `output`,
    which may be left out where only one output has such a group."""
    header, body = _cell_body(path, cell)
    found = []
    for group in (part for part in body if part.kind == "group" and part.name == "pin"):
        if output is not None and group.args != (output,):
            continue
        for timing in (part for part in group.body
                       if part.kind == "group" and part.name == "timing"):
            simple = {part.name: part.value for part in timing.body if part.kind == "simple"}
            if simple.get("related_pin") != pin or simple.get("when") != when:
                continue
            if simple.get("timing_type", "combinational") != "combinational":
                continue
            found.append((group.args[0] if group.args else "", timing))
    condition = "without a condition" if when is None else f"when {when}"
    if not found:
        raise LibertyHeaderError(f"{path}: cell {cell} has no combinational timing group from "
                                 f"{pin} {condition}" + (f" on {output}" if output else ""))
    if len(found) > 1:
        where = ", ".join(f"{name} line {timing.line}" for name, timing in found)
        raise LibertyHeaderError(f"{path}: cell {cell} has {len(found)} timing groups from {pin} "
                                 f"{condition} ({where}); name the output")

    output, timing = found[0]
    where = f"cell {cell} timing from {pin} {condition}"
    tables = {}
    for part in timing.body:
        if part.name not in ARC_TABLES:
            continue
        if part.name in tables:
            raise LibertyHeaderError(f"{path}: line {part.line}: {where}: {part.name} given twice")
        tables[part.name] = _arc_table(path, header, part, where)
    missing = [name for name in ARC_TABLES if name not in tables]
    if missing:
        raise LibertyHeaderError(f"{path}: line {timing.line}: {where}: {', '.join(missing)} "
                                 "missing")
    return ArcTables(cell, pin, output, when, header, MappingProxyType(tables))
