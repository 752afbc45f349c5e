from .errors import IbisNumberError, IbisWriteError
from .keywords import COMMENT_CHAR, HEADER_KEYWORDS, KEYWORD_BY_KEY, PACKAGE_NAMES, keyword_key
from .model import FIXTURE_NAMES, REFERENCE_KEYWORDS, TABLE_KEYWORDS, Number
from .numbers import parse_number
from .parser import LINE_LIMIT

TABLE_ROW_LIMIT = 100
WAVEFORM_ROW_LIMIT = 1000
COLUMN_GAP = "  "

MODEL_WORDS = (("Model_type", "model_type"), ("Polarity", "polarity"), ("Enable", "enable"))
MODEL_NUMBERS = (("Vinl", "vinl"), ("Vinh", "vinh"), ("Vmeas", "vmeas"), ("Vref", "vref"),
                 ("Cref", "cref"), ("Rref", "rref"))
TRIPLE_HEADING = ("| variable", "typ", "min", "max")


def write_text(ibis_file):
    lines = _header(ibis_file.header)
    for component in ibis_file.components:
        lines += ["", *_component(component)]
    for selector in ibis_file.selectors:
        lines += ["", *_selector(selector)]
    for model in ibis_file.models:
        lines += ["", *_model(model)]
    for block in ibis_file.raw_blocks:
        lines += ["", *_raw_block(block)]
    lines += ["", "[End]"]

    for number, line in enumerate(lines, 1):
        if "\t" in line:
            raise IbisWriteError(f"line {number} has a tab, and IBIS allows spaces only\n    {line}")
        if len(line) > LINE_LIMIT:
            raise IbisWriteError(f"line {number} has {len(line)} characters, more than {LINE_LIMIT}\n    {line}")
    return "\n".join(lines) + "\n"


def _text(number, what):
    if not isinstance(number, Number):
        raise IbisWriteError(f"{what} is {number!r}, not a Number")
    try:
        parsed = parse_number(number.text)
    except IbisNumberError:
        raise IbisWriteError(f"{what} has text {number.text!r}, which is not an IBIS number") from None

    # A Number whose text reads back as another value would break the round trip.
    if parsed != number:
        raise IbisWriteError(f"{what} has text {number.text!r} but value {number.value!r}")
    return number.text


def _triple(triple, what):
    return [_text(triple.typ, f"{what} typ"), _text(triple.min, f"{what} min"), _text(triple.max, f"{what} max")]


def _word(text, what):
    if not isinstance(text, str) or len(text.split()) != 1 or text.startswith("[") or "|" in text:
        raise IbisWriteError(f"{what} is {text!r}, and it must be one word without [ or |")
    return text


def _value(text, what):
    if not isinstance(text, str) or text != text.strip() or "\n" in text or "|" in text or not text:
        raise IbisWriteError(f"{what} is {text!r}, and it must be one line of text without | or outer spaces")
    return text


def _text_lines(lines, what):
    if not lines or lines[-1].strip() == "":
        raise IbisWriteError(f"{what} must have lines and must not end with a blank line")
    for line in lines:
        if not isinstance(line, str) or "\n" in line or line.startswith("["):
            raise IbisWriteError(f"{what} has the line {line!r}, which would read back as another line")
    return lines


def _columns(rows, numbers_from=None):
    widths = {}
    for row in rows:
        for column, cell in enumerate(row):
            widths[column] = max(widths.get(column, 0), len(cell))

    # Numbers line up on the right and names and comments on the left.
    def cell_text(column, cell):
        if numbers_from is not None and column >= numbers_from and not cell.startswith("|"):
            return cell.rjust(widths[column])
        return cell.ljust(widths[column])

    return [COLUMN_GAP.join(cell_text(column, cell) for column, cell in enumerate(row)).rstrip() for row in rows]


def _line(label, *fields, width=0):
    return COLUMN_GAP.join([label.ljust(width), *fields]).rstrip()


def _keyword(name, *fields, width=0):
    return _line(f"[{name}]", *fields, width=width)


# Header
def _header(header):
    width = max((len(name) + 2 for name in header), default=0)
    lines = []
    for name, value in header.items():
        if name not in HEADER_KEYWORDS:
            raise IbisWriteError(f"[{name}] is not a header keyword; use one of {', '.join(HEADER_KEYWORDS)}")
        if isinstance(value, list):
            lines += [f"[{name}]", *_text_lines(value, f"[{name}]")]
        elif name == "Comment Char" and value != COMMENT_CHAR:
            raise IbisWriteError(f"[Comment Char] is {value!r}, and only {COMMENT_CHAR} is written")
        elif value == "":
            lines.append(f"[{name}]")
        else:
            # [Comment Char] holds a | on purpose, so it skips the text check.
            text = value if name == "Comment Char" else _value(value, f"[{name}]")
            lines.append(_keyword(name, text, width=width))
    return lines


# Component
def _component(component):
    lines = [_keyword("Component", _value(component.name, "[Component] name"), width=14)]
    if component.manufacturer is not None:
        lines.append(_keyword("Manufacturer", _value(component.manufacturer, "[Manufacturer]"), width=14))

    if component.package:
        unknown = set(component.package) - set(PACKAGE_NAMES)
        if unknown:
            raise IbisWriteError(f"[Package] of {component.name} has {', '.join(sorted(unknown))}, "
                                 f"and only {', '.join(PACKAGE_NAMES)} are written")
        rows = [[name, *_triple(component.package[name], f"{component.name} {name}")]
                for name in PACKAGE_NAMES if name in component.package]
        lines += ["[Package]", *_columns([TRIPLE_HEADING, *rows], numbers_from=1)]

    if component.pins:
        rows = [[_word(pin.name, "pin name"), _word(pin.signal, f"signal of pin {pin.name}"),
                 _word(pin.model, f"model of pin {pin.name}")] for pin in component.pins]
        lines += _columns([["[Pin]", "signal_name", "model_name"], *rows])
    return lines


# Model Selector
def _selector(selector):
    rows = [[_word(model, f"model in [Model Selector] {selector.name}"),
             _value(description, f"description of {model}") if description else ""]
            for model, description in selector.entries]
    lines = [_keyword("Model Selector", _word(selector.name, "[Model Selector] name"))]
    return lines + (_columns(rows) if rows else [])


# Model
def _model(model):
    what = f"[Model] {model.name}"
    lines = [_keyword("Model", _word(model.name, "[Model] name"))]
    subparameters = []
    for name, field in MODEL_WORDS:
        if getattr(model, field) is not None:
            subparameters.append([name, _word(getattr(model, field), f"{what} {name}")])
    for name, field in MODEL_NUMBERS:
        if getattr(model, field) is not None:
            subparameters.append([name, "= " + _text(getattr(model, field), f"{what} {name}")])
    if model.c_comp is not None:
        subparameters.append(["C_comp", *_triple(model.c_comp, f"{what} C_comp")])
    width = max((len(name) for name, *_ in subparameters), default=0)
    lines += [_line(*fields, width=width) for fields in subparameters]

    ranges = []
    if model.temperature_range is not None:
        ranges.append(("Temperature Range", model.temperature_range))
    if model.voltage_range is not None:
        ranges.append(("Voltage Range", model.voltage_range))
    unknown = set(model.references) - set(REFERENCE_KEYWORDS)
    if unknown:
        raise IbisWriteError(f"{what} has references {', '.join(sorted(unknown))}, "
                             f"and only {', '.join(REFERENCE_KEYWORDS)} are written")
    ranges += [(name, model.references[name]) for name in REFERENCE_KEYWORDS if name in model.references]
    if ranges:
        rows = [[f"[{name}]", *_triple(triple, f"{what} [{name}]")] for name, triple in ranges]
        lines += ["", *_columns(rows, numbers_from=1)]

    for name, table in model.tables.items():
        if name not in TABLE_KEYWORDS:
            raise IbisWriteError(f"{what} has table {name}, and only {', '.join(TABLE_KEYWORDS)} are written")
        heading = ("| Voltage", "I(typ)", "I(min)", "I(max)")
        lines += ["", f"[{name}]", *_rows(table.rows, heading, TABLE_ROW_LIMIT, f"{what} [{name}]")]

    if model.ramp is not None:
        lines += ["", "[Ramp]", *_ramp(model.ramp, what)]

    for name, waveforms in (("Rising Waveform", model.rising), ("Falling Waveform", model.falling)):
        for index, waveform in enumerate(waveforms):
            lines += ["", f"[{name}]", *_waveform(waveform, f"{what} [{name}] {index}")]

    if model.model_spec:
        rows = [[_word(name, f"{what} [Model Spec] name"), *_triple(triple, f"{what} [Model Spec] {name}")]
                for name, triple in model.model_spec.items()]
        lines += ["", "[Model Spec]", *_columns([("| subparameter", "typ", "min", "max"), *rows], numbers_from=1)]
    return lines


def _rows(rows, heading, limit, what):
    if len(rows) > limit:
        raise IbisWriteError(f"{what} has {len(rows)} rows, and IBIS allows at most {limit}")

    # A row that starts with NA reads back as a subparameter line, so the first column must be a number.
    texts = []
    for index, row in enumerate(rows):
        if row.x.value is None:
            raise IbisWriteError(f"{what} row {index} has NA in its first column")
        texts.append([_text(row.x, f"{what} row {index}"), _text(row.typ, f"{what} row {index} typ"),
                      _text(row.min, f"{what} row {index} min"), _text(row.max, f"{what} row {index} max")])
    return _columns([heading, *texts], numbers_from=0)


def _ramp(ramp, what):
    rows = []
    for name, slews in (("dV/dt_r", ramp.dv_dt_r), ("dV/dt_f", ramp.dv_dt_f)):
        if not slews:
            continue
        if len(slews) != 3:
            raise IbisWriteError(f"{what} [Ramp] {name} has {len(slews)} values, and it needs typ, min and max")
        rows.append([name, *(_slew(slew, f"{what} [Ramp] {name}") for slew in slews)])
    lines = _columns([TRIPLE_HEADING, *rows], numbers_from=1) if rows else []
    if ramp.r_load is not None:
        lines.append("R_load = " + _text(ramp.r_load, f"{what} R_load"))
    return lines


def _slew(text, what):
    if text == "NA":
        return text
    parts = text.split("/") if isinstance(text, str) else []
    if len(parts) != 2:
        raise IbisWriteError(f"{what} is {text!r}, and it must be a voltage over a time such as 1.2/0.5n")
    for part in parts:
        try:
            parse_number(part)
        except IbisNumberError:
            raise IbisWriteError(f"{what} is {text!r}, and {part!r} is not an IBIS number") from None
    return text


def _waveform(waveform, what):
    unknown = set(waveform.fixture) - set(FIXTURE_NAMES)
    if unknown:
        raise IbisWriteError(f"{what} has fixture {', '.join(sorted(unknown))}, "
                             f"and only {', '.join(FIXTURE_NAMES)} are written")
    lines = [f"{name} = {_text(waveform.fixture[name], f'{what} {name}')}"
             for name in FIXTURE_NAMES if name in waveform.fixture]
    heading = ("| time", "V(typ)", "V(min)", "V(max)")
    return lines + _rows(waveform.rows, heading, WAVEFORM_ROW_LIMIT, what)


# Raw blocks
def _raw_block(block):
    what = f"raw block {block[0]!r}" if block else "an empty raw block"
    if not block or not block[0].startswith("[") or "]" not in block[0]:
        raise IbisWriteError(f"{what} must start with a [keyword] line")

    # A modeled keyword here would be read back into the model instead of the raw blocks.
    name = block[0][1:].split("]", 1)[0]
    if keyword_key(name) in KEYWORD_BY_KEY:
        raise IbisWriteError(f"{what} uses [{name}], which the writer writes from the model")
    if len(block) > 1:
        _text_lines(block[1:], what)
    return list(block)
