from .errors import IbisError, IbisNumberError, IbisParseError, IbisWriteError
from .model import (FIXTURE_NAMES, REFERENCE_KEYWORDS, TABLE_KEYWORDS, Component, IbisFile, IVTable, Model,
                    ModelSelector, Pin, Ramp, Row, Triple, Waveform)
from .numbers import Number, parse_number
from .parser import parse_file, parse_text, raw_keywords
from .writer import write_text

__all__ = [
    "Component", "FIXTURE_NAMES", "IVTable", "IbisError", "IbisFile", "IbisNumberError", "IbisParseError",
    "IbisWriteError", "Model", "ModelSelector", "Number", "Pin", "REFERENCE_KEYWORDS", "Ramp", "Row",
    "TABLE_KEYWORDS", "Triple", "Waveform", "parse_file", "parse_number", "parse_text", "raw_keywords",
    "write_text",
]
