from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclass
class RawPlot:
    title: str
    plotname: str
    flags: str
    names: list
    units: list
    data: dict = field(default_factory=dict)

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawError(f"raw plot '{self.plotname}' has no vector {name}; it has {', '.join(self.names)}")
        return self.data[key]


def _read_header(blob, offset, path):
    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", offset)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        line = blob[offset:end].decode("ascii", errors="replace")
        offset = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("No. Variables", "-1"))
            if count <= 0:
                raise RawError(f"{path}: no variable count before the variable list")
            for _ in range(count):
                end = blob.find(b"\n", offset)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                parts = blob[offset:end].decode("ascii", errors="replace").split()
                offset = end + 1
                if len(parts) < 3:
                    raise RawError(f"{path}: garbled variable line {' '.join(parts)!r}")
                variables.append((parts[1], parts[2]))
            continue
        if line.startswith("Binary:"):
            return header, variables, offset
        if line.startswith("Values:"):
            raise RawError(f"{path}: ASCII raw files are not read; write with filetype=binary")
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()
        elif line.strip():
            raise RawError(f"{path}: unparsed header line {line!r}")


def read_raw(path):
    """Read every plot of an ngspice binary raw file."""
    path = Path(path)
    if not path.exists():
        raise RawError(f"raw file {path} is missing")
    blob = path.read_bytes()
    if not blob:
        raise RawError(f"raw file {path} is empty")
    plots = []
    offset = 0
    while offset < len(blob):
        header, variables, offset = _read_header(blob, offset, path)
        for key in ("Plotname", "Flags", "No. Points"):
            if key not in header:
                raise RawError(f"{path}: header has no '{key}'")
        points = int(header["No. Points"])
        complex_data = "complex" in header["Flags"].lower()
        dtype = np.dtype("<c16") if complex_data else np.dtype("<f8")
        count = points * len(variables)
        size = count * dtype.itemsize
        if offset + size > len(blob):
            raise RawError(f"{path}: plot '{header['Plotname']}' is truncated "
                           f"({len(blob) - offset} of {size} data bytes)")
        values = np.frombuffer(blob, dtype=dtype, count=count, offset=offset).reshape(points, len(variables))
        offset += size
        plot = RawPlot(header.get("Title", ""), header["Plotname"], header["Flags"],
                       [name for name, _ in variables], [unit for _, unit in variables])
        for column, (name, _) in enumerate(variables):
            plot.data[name.lower()] = values[:, column].copy()
        plots.append(plot)
        while offset < len(blob) and blob[offset:offset + 1] in (b"\n", b"\r"):
            offset += 1
    if not plots:
        raise RawError(f"raw file {path} holds no plot")
    for plot in plots:
        if len(plot.names) and len(plot.data[plot.names[0].lower()]) == 0:
            raise RawError(f"{path}: plot '{plot.plotname}' holds no points")
    return plots
