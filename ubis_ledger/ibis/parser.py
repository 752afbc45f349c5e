import re
from dataclasses import dataclass
from pathlib import Path

from lark import Lark, Transformer, UnexpectedInput

from .errors import IbisNumberError, IbisParseError
from .keywords import (COMMENT_CHAR, COMPONENT_KEYWORDS, HEADER_KEYWORDS, KEYWORD_BY_KEY, MODEL_KEYWORDS,
                       PACKAGE_NAMES, WAVEFORM_KEYWORDS, keyword_key)
from .model import (FIXTURE_NAMES, REFERENCE_KEYWORDS, TABLE_KEYWORDS, Component, IbisFile, IVTable, Model,
                    ModelSelector, Pin, Ramp, Row, Triple, Waveform)
from .numbers import parse_number

LINE_LIMIT = 80

GRAMMAR = Lark.open("grammar.lark", rel_to=__file__, parser="lalr")

TOKEN_NAMES = {
    "KEYWORD": "a keyword line",
    "END": "[End]",
    "ROW": "a table row",
    "SUBPARAMETER": "a subparameter line",
}

NUMBER_EXAMPLE = "a number such as 1.5, -2.0e-3, 33.5mA or NA"
SUBPARAMETER_PATTERN = re.compile(r"\s*([^\s=]+)\s*(?:=\s*)?(.*)")

MODEL_WORDS = ("model_type", "polarity", "enable")
MODEL_NUMBERS = ("vinl", "vinh", "vmeas", "vref", "cref", "rref")
RAMP_SLEWS = {"dv/dt_r": "dv_dt_r", "dv/dt_f": "dv_dt_f"}
RANGE_FIELDS = {"Temperature Range": "temperature_range", "Voltage Range": "voltage_range"}
END_LINE = re.compile(r"\[end\]", re.I)


@dataclass
class Line:
    kind: str
    text: str
    number: int = None

    @property
    def fields(self):
        return self.text.split("|", 1)[0].split()


@dataclass
class Block:
    keyword: Line
    name: str
    rest: str
    lines: list

    @property
    def data(self):
        return [line for line in self.lines if line.kind in ("row", "subparameter")]


class _Lines(Transformer):
    def row(self, children):
        return Line("row", children[0].value, children[0].line)

    def subparameter(self, children):
        return Line("subparameter", children[0].value, children[0].line)

    def comment(self, children):
        return Line("comment", children[0].value, children[0].line)

    def blank(self, children):
        return Line("blank", children[0].value if children else "")

    def block(self, children):
        token = children[0]
        return Line("keyword", token.value, token.line), children[1:]

    def end(self, children):
        return None

    def start(self, children):
        return [child for child in children if isinstance(child, tuple)]


def raw_keywords(ibis_file):
    """Names of the keywords kept as raw blocks, in file order."""
    return [block[0][1:].split("]", 1)[0] for block in ibis_file.raw_blocks]


def parse_file(path):
    return parse_text(Path(path).read_text(encoding="utf-8"), source=str(path))


def parse_text(text, source="<text>"):
    text = text.replace("\r\n", "\n")
    if text and not text.endswith("\n"):
        text += "\n"
    lines = text.split("\n")[:-1]

    # Line rules
    for number, line in enumerate(lines, 1):
        if "\t" in line:
            raise IbisParseError(source, number, line, "tab character", "spaces only")
        if len(line) > LINE_LIMIT:
            raise IbisParseError(source, number, line, f"line of {len(line)} characters",
                                 f"at most {LINE_LIMIT}")

    # Line structure
    try:
        tree = GRAMMAR.parse(text)
    except UnexpectedInput as error:
        raise _structure_error(error, source, lines) from None

    builder = _Builder(source)
    for keyword, body in _Lines().transform(tree):
        builder.add(_block(keyword, body, source))
    return builder.finish()


def _structure_error(error, source, lines):
    token = getattr(error, "token", None)
    if token is None or token.type == "$END":
        return IbisParseError(source, max(len(lines), 1), lines[-1] if lines else "",
                              "the file ends without [End]", "[End] as the last keyword")

    found = TOKEN_NAMES.get(token.type, token.type)
    if any(END_LINE.match(line) for line in lines[:token.line - 1]):
        return IbisParseError(source, token.line, lines[token.line - 1], f"{found} after [End]",
                              "only blank and comment lines after [End]")
    return IbisParseError(source, token.line, lines[token.line - 1], f"{found} before the first keyword",
                          "a keyword line such as [IBIS Ver] first")


def _block(keyword, body, source):
    name, bracket, rest = keyword.text[1:].partition("]")
    if not bracket or not name.strip():
        raise IbisParseError(source, keyword.number, keyword.text, "keyword line without a name in brackets",
                             "[Keyword] followed by its value")
    return Block(keyword, name.strip(), rest, body)


class _Builder:
    def __init__(self, source):
        self.source = source
        self.file = IbisFile()
        self.section = None
        self.model_line = None

    def fail(self, line, problem, expected):
        raise IbisParseError(self.source, line.number, line.text, problem, expected)

    def number(self, line, text):
        try:
            return parse_number(text)
        except IbisNumberError:
            self.fail(line, f"{text!r} is not a number", NUMBER_EXAMPLE)

    def numbers(self, line, fields, count, expected):
        if len(fields) != count:
            self.fail(line, f"{len(fields)} values", expected)
        return [self.number(line, text) for text in fields]

    def triple(self, line, fields):
        return Triple(*self.numbers(line, fields, 3, "3 values, typ, min and max"))

    def row(self, line, first):
        if line.kind != "row":
            self.fail(line, "a subparameter line inside a table", f"a row of {first}, typ, min and max")
        if len(line.fields) != 4:
            self.fail(line, f"a row of {len(line.fields)} columns", f"4 columns, {first}, typ, min and max")
        return Row(*(self.number(line, text) for text in line.fields))

    def subparameter(self, line):
        name, rest = SUBPARAMETER_PATTERN.match(line.text.split("|", 1)[0]).groups()
        return name, rest.split()

    def no_body(self, block):
        for line in block.data:
            self.fail(line, f"a line after [{block.name}]", "the next keyword")

    def store(self, line, mapping, key, value, what):
        if key in mapping:
            self.fail(line, f"a second {what}", f"one {what} only")
        mapping[key] = value

    def current(self, block, kind):
        if not isinstance(self.section, kind):
            self.fail(block.keyword, f"[{block.name}] outside a [{kind.__name__}]",
                      f"[{kind.__name__}] before it")
        return self.section

    def add(self, block):
        keyword = KEYWORD_BY_KEY.get(keyword_key(block.name))
        if keyword is None:
            self.raw(block)
        elif keyword in HEADER_KEYWORDS:
            self.header(block, keyword)
        elif keyword == "Component":
            self.component(block)
        elif keyword in COMPONENT_KEYWORDS:
            self.component_part(block, keyword, self.current(block, Component))
        elif keyword == "Model Selector":
            self.selector(block)
        elif keyword == "Model":
            self.model(block)
        elif keyword in MODEL_KEYWORDS:
            self.model_part(block, keyword, self.current(block, Model))

    def finish(self):
        self.check_model()
        return self.file

    # Raw blocks
    def raw(self, block):
        lines = [block.keyword.text, *(line.text for line in block.lines)]
        while lines[-1].strip() == "":
            lines.pop()
        self.file.raw_blocks.append(lines)

    # Header
    def header(self, block, keyword):
        rest = block.rest.strip()
        lines = [line.text for line in block.lines]
        while lines and lines[-1].strip() == "":
            lines.pop()
        if keyword == "Comment Char" and rest != COMMENT_CHAR:
            self.fail(block.keyword, f"comment character {rest!r}", COMMENT_CHAR)
        if not lines:
            value = rest
        elif rest:
            value = [rest, *lines]
        else:
            value = lines
        self.store(block.keyword, self.file.header, keyword, value, f"[{keyword}]")

    # Component
    def component(self, block):
        name = block.rest.split("|", 1)[0].strip()
        if not name:
            self.fail(block.keyword, "[Component] without a name", "a component name")
        self.section = Component(name)
        self.file.components.append(self.section)
        self.no_body(block)

    def component_part(self, block, keyword, component):
        if keyword == "Manufacturer":
            component.manufacturer = block.rest.split("|", 1)[0].strip()
            self.no_body(block)
        elif keyword == "Package":
            package_names = {name.lower(): name for name in PACKAGE_NAMES}
            for line in block.data:
                name, values = line.fields[0], line.fields[1:]
                if name.lower() not in package_names:
                    self.fail(line, f"package parameter {name}", " or ".join(PACKAGE_NAMES))
                name = package_names[name.lower()]
                self.store(line, component.package, name, self.triple(line, values), name)
        else:
            for line in block.data:
                if len(line.fields) != 3:
                    self.fail(line, f"pin row of {len(line.fields)} columns",
                              "3 columns, pin name, signal name and model name")
                component.pins.append(Pin(*line.fields))

    # Model Selector
    def selector(self, block):
        name = block.rest.split("|", 1)[0].strip()
        if not name:
            self.fail(block.keyword, "[Model Selector] without a name", "a selector name")
        self.section = ModelSelector(name)
        self.file.selectors.append(self.section)
        for line in block.data:
            model, _, description = line.text.split("|", 1)[0].strip().partition(" ")
            self.section.entries.append((model, description.strip()))

    # Model
    def model(self, block):
        self.check_model()
        name = block.rest.split("|", 1)[0].strip()
        if not name:
            self.fail(block.keyword, "[Model] without a name", "a model name")
        self.section = Model(name, None)
        self.model_line = block.keyword
        self.file.models.append(self.section)

        seen = set()
        for line in block.data:
            name, values = self.subparameter(line)
            key = name.lower()
            if key in seen:
                self.fail(line, f"a second {name}", f"one {name} per model")
            seen.add(key)
            if key in MODEL_WORDS:
                if len(values) != 1:
                    self.fail(line, f"{len(values)} values for {name}", "one word")
                setattr(self.section, key, values[0])
            elif key in MODEL_NUMBERS:
                setattr(self.section, key, self.numbers(line, values, 1, "one value")[0])
            elif key == "c_comp":
                self.section.c_comp = self.triple(line, values)
            else:
                self.fail(line, f"model subparameter {name}",
                          "Model_type, Polarity, Enable, Vinl, Vinh, Vmeas, Vref, Cref, Rref or C_comp")

    def check_model(self):
        if isinstance(self.section, Model) and self.section.model_type is None:
            self.fail(self.model_line, f"[Model] {self.section.name} has no Model_type", "a Model_type line")

    def model_part(self, block, keyword, model):
        rest = block.rest.split("|", 1)[0].split()
        if keyword in RANGE_FIELDS:
            if getattr(model, RANGE_FIELDS[keyword]) is not None:
                self.fail(block.keyword, f"a second [{keyword}]", f"one [{keyword}] per model")
            setattr(model, RANGE_FIELDS[keyword], self.triple(block.keyword, rest))
            self.no_body(block)
        elif keyword in REFERENCE_KEYWORDS:
            self.store(block.keyword, model.references, keyword, self.triple(block.keyword, rest),
                       f"[{keyword}]")
            self.no_body(block)
        elif keyword in TABLE_KEYWORDS:
            table = IVTable([self.row(line, "voltage") for line in block.data])
            self.store(block.keyword, model.tables, keyword, table, f"[{keyword}]")
        elif keyword == "Ramp":
            if model.ramp is not None:
                self.fail(block.keyword, "a second [Ramp]", "one [Ramp] per model")
            model.ramp = self.ramp(block)
        elif keyword in WAVEFORM_KEYWORDS:
            waveforms = model.rising if keyword == "Rising Waveform" else model.falling
            waveforms.append(self.waveform(block))
        else:
            for line in block.data:
                name, values = self.subparameter(line)
                self.store(line, model.model_spec, name, self.triple(line, values), name)

    def ramp(self, block):
        ramp = Ramp()
        for line in block.data:
            name, values = self.subparameter(line)
            key = name.lower()
            if key in RAMP_SLEWS:
                if getattr(ramp, RAMP_SLEWS[key]):
                    self.fail(line, f"a second {name}", f"one {name} per [Ramp]")
                if len(values) != 3:
                    self.fail(line, f"{len(values)} values", "3 values, typ, min and max")
                for value in values:
                    self.slew(line, value)
                setattr(ramp, RAMP_SLEWS[key], values)
            elif key == "r_load":
                ramp.r_load = self.numbers(line, values, 1, "one value")[0]
            else:
                self.fail(line, f"ramp subparameter {name}", "dV/dt_r, dV/dt_f or R_load")
        return ramp

    def slew(self, line, text):
        if text == "NA":
            return
        parts = text.split("/")
        if len(parts) != 2:
            self.fail(line, f"{text!r} is not a slew", "a voltage over a time such as 1.2/0.5n, or NA")
        for part in parts:
            self.number(line, part)

    def waveform(self, block):
        waveform = Waveform()
        fixture_names = {name.lower(): name for name in FIXTURE_NAMES}
        for line in block.data:
            if line.kind == "row":
                waveform.rows.append(self.row(line, "time"))
                continue
            name, values = self.subparameter(line)
            if name.lower() not in fixture_names:
                self.fail(line, f"waveform subparameter {name}", ", ".join(FIXTURE_NAMES))
            name = fixture_names[name.lower()]
            self.store(line, waveform.fixture, name, self.numbers(line, values, 1, "one value")[0], name)
        return waveform
