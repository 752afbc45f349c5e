import numpy as np

from ..ibis.model import TABLE_KEYWORDS

SUBCKT = "ubis_driver"
NA_TEXT = "NA"


class DriverError(Exception):
    pass


def table_points(model, keyword, column):
    table = model.tables.get(keyword)
    if table is None:
        raise DriverError(f"[Model] {model.name} has no [{keyword}] table")
    x = table.voltage
    y = table.column(column)
    if np.any(np.isnan(y)):
        raise DriverError(f"[Model] {model.name} [{keyword}] has NA in its {column} column")
    if np.any(np.diff(x) <= 0):
        raise DriverError(f"[Model] {model.name} [{keyword}] voltages do not rise")
    return x, y


def table_current(model, keyword, column, x):
    """IBIS table lookup: linear between rows, the end slope beyond them."""
    rows_x, rows_y = table_points(model, keyword, column)
    x = np.asarray(x, float)
    y = np.interp(x, rows_x, rows_y)
    low = x < rows_x[0]
    high = x > rows_x[-1]
    y[low] = rows_y[0] + (x[low] - rows_x[0]) * (rows_y[1] - rows_y[0]) / (rows_x[1] - rows_x[0])
    y[high] = rows_y[-1] + (x[high] - rows_x[-1]) * (rows_y[-1] - rows_y[-2]) / (rows_x[-1] - rows_x[-2])
    return y


def ccomp(model, column):
    if model.c_comp is None:
        raise DriverError(f"[Model] {model.name} has no C_comp")
    value = getattr(model.c_comp, column).value
    if value is None:
        raise DriverError(f"[Model] {model.name} C_comp {column} is NA")
    return value


def _pwl(argument, x, y):
    pairs = [f"{a:.9g},{b:.9g}" for a, b in zip(x, y)]
    lines = [", ".join(pairs[i:i + 4]) for i in range(0, len(pairs), 4)]
    return f"pwl({argument},\n+ " + ",\n+ ".join(lines) + ")"


def driver_subckt(model, column="typ", name=SUBCKT):
    """An ngspice subcircuit built from one column of a parsed [Model] alone."""
    present = [k for k in TABLE_KEYWORDS if k in model.tables]
    lines = [f".subckt {name} pad vcc ku kd", f"* [Model] {model.name}, {column} column"]
    sources = {
        "Pullup": ("Bpullup", "v(ku)*", "v(vcc)-v(pad)"),
        "Pulldown": ("Bpulldown", "v(kd)*", "v(pad)"),
        "GND Clamp": ("Bgndclamp", "", "v(pad)"),
        "POWER Clamp": ("Bpowerclamp", "", "v(vcc)-v(pad)"),
    }
    for keyword in present:
        element, gain, argument = sources[keyword]
        x, y = table_points(model, keyword, column)
        lines.append(f"{element} pad 0 I={gain}{_pwl(argument, x, y)}")
    lines.append(f"Ccomp pad 0 {ccomp(model, column):.9g}")
    lines.append(f".ends {name}")
    return "\n".join(lines)
