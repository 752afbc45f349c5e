class IbisError(Exception):
    pass


class IbisNumberError(IbisError, ValueError):
    def __init__(self, text, reason="is not an IBIS number"):
        self.text = text
        super().__init__(f"{text!r} {reason}")


class IbisParseError(IbisError):
    def __init__(self, source, line_number, line, problem, expected):
        self.source = source
        self.line_number = line_number
        self.line = line
        self.problem = problem
        self.expected = expected
        super().__init__(f"{source} line {line_number}: {problem}, expected {expected}\n    {line}")


class IbisWriteError(IbisError):
    pass


class IbisEditError(IbisError):
    pass
