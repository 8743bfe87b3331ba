"""Reader for ngspice raw files, binary and ASCII."""

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, name, flags, names, columns):
        self.name = name
        self.flags = flags
        self.names = names
        self.columns = columns

    def __getitem__(self, name):
        key = normalise(name)
        if key not in self.columns:
            raise RawError(f"node {name} is not in plot '{self.name}' (it has {', '.join(self.names)})")
        return self.columns[key]

    def __contains__(self, name):
        return normalise(name) in self.columns


def normalise(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read(path):
    try:
        with open(path, "rb") as handle:
            content = handle.read()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror}") from None
    if not content:
        raise RawError(f"raw file {path} is empty")

    plots = []
    position = 0
    while position < len(content):
        if not content[position:].strip():
            break
        plot, position = _read_plot(content, position, path)
        plots.append(plot)
    return plots


def read_transient(path):
    for plot in read(path):
        if plot.name.lower().startswith("transient"):
            return plot
    raise RawError(f"raw file {path} holds no transient analysis")


def _read_line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawError(f"raw file {path} ends inside its header")
    try:
        line = content[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawError(f"raw file {path} has a garbled header") from None
    return line, end + 1


def _read_plot(content, position, path):
    header = {}
    names = []
    while True:
        line, position = _read_line(content, position, path)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                line, position = _read_line(content, position, path)
                fields = line.split()
                if len(fields) < 3:
                    raise RawError(f"raw file {path} has a garbled variable line: {line.strip()}")
                names.append(fields[1])
            continue
        if key in ("binary", "values"):
            break
        if key not in ("title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option"):
            raise RawError(f"raw file {path} has an unknown header line: {line.strip()[:60]}")
        header[key] = value.strip()

    count = _count(header, "no. variables", path)
    points = _count(header, "no. points", path)
    if len(names) != count:
        raise RawError(f"raw file {path} lists {len(names)} variables, not {count}")
    complex_data = "complex" in header.get("flags", "").lower()

    if key == "binary":
        width = 16 if complex_data else 8
        size = points * count * width
        if position + size > len(content):
            have = (len(content) - position) // (count * width)
            raise RawError(f"raw file {path} ends after {have} of {points} points")
        dtype = np.complex128 if complex_data else np.float64
        data = np.frombuffer(content, dtype=dtype, count=points * count, offset=position)
        data = data.reshape(points, count)
        position += size
    else:
        data, position = _read_ascii(content, position, points, count, complex_data, path)

    if not np.all(np.isfinite(data)):
        raise RawError(f"raw file {path} holds values that are not finite")
    columns = {}
    for index, name in enumerate(names):
        column = data[:, index]
        columns[normalise(name)] = column if complex_data else column.real.copy()
    plot = Plot(header.get("plotname", ""), header.get("flags", ""), names, columns)
    return plot, position


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"raw file {path} has no valid '{key}' line") from None


def _read_ascii(content, position, points, count, complex_data, path):
    data = np.zeros((points, count), dtype=np.complex128 if complex_data else np.float64)
    for point in range(points):
        for index in range(count):
            while True:
                if position >= len(content):
                    raise RawError(f"raw file {path} ends after {point} of {points} points")
                line, position = _read_line(content, position, path)
                if line.strip():
                    break
            fields = line.split()
            if index == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawError(f"raw file {path} has a garbled value line at point {point}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawError(f"raw file {path} has a garbled value line at point {point}")
                text = fields[0]
            data[point, index] = _number(text, complex_data, path, point)
    return data, position


def _number(text, complex_data, path, point):
    try:
        if complex_data:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"raw file {path} has a garbled number at point {point}: {text}") from None
