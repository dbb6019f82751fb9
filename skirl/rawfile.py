import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    name: str
    title: str = ""
    flags: tuple = ()
    vectors: dict = field(default_factory=dict)

    def vector(self, name):
        name = name.lower()
        if name not in self.vectors:
            known = ", ".join(self.vectors) or "none"
            raise RawFileError(f"plot '{self.name}' has no vector '{name}' (it has {known})")
        return self.vectors[name]


KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
        "dimensions", "command", "option", "variables", "values", "binary")
FLAGS = {"real", "complex", "padded", "unpadded"}
HEADER = re.compile(r"([A-Za-z. ]+):(.*)")


def read(path, duplicates=False):
    """Every plot of an ngspice raw file.

    A name listed twice fails, unless duplicates is set: ngspice's noise analysis can name two
    parts of one device alike, and then the later ones are kept as NAME#2, NAME#3 and so on.
    """
    try:
        with open(path, "rb") as stream:
            data = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from error

    plots = []
    position = 0
    while position < len(data):
        plot, position = read_plot(data, position, path, duplicates)
        if plot is None:
            break
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: no plot in raw file")
    return plots


def next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def read_plot(data, position, path, duplicates=False):
    header = {}
    title = None
    started = False
    while True:
        if position >= len(data):
            if started:
                raise RawFileError(f"{path}: file ends inside the header of plot "
                                   f"'{header.get('plotname', '?')}'")
            return None, position
        start = position
        line, position = next_line(data, position)
        if not line.strip():
            continue
        match = HEADER.match(line)
        key = match.group(1).strip().lower() if match else None
        if key not in KEYS:
            raise RawFileError(f"{path}: garbled header line at byte {start}: {line[:60]!r}")

        # ngspice opens every plot with its title, so anything else means the data before ran long
        if not started and key != "title":
            raise RawFileError(f"{path}: garbled header at byte {start}, a plot must begin with a title "
                               f"line, not {line[:60]!r}")
        started = True
        value = match.group(2).strip()

        if key == "title":
            if title is not None:
                raise RawFileError(f"{path}: plot '{header.get('plotname', '?')}' has no variables "
                                   f"before the next title")
            title = value
        elif key in ("date", "command", "option", "dimensions"):
            pass
        elif key == "variables":
            break
        elif key in ("values", "binary"):
            raise RawFileError(f"{path}: data of plot '{header.get('plotname', '?')}' comes before "
                               f"its variables")
        else:
            if key in header:
                raise RawFileError(f"{path}: '{match.group(1)}' given twice in one plot")
            header[key] = value

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    name = header["plotname"]
    where = f"{path}: plot '{name}'"

    flags = tuple(header["flags"].lower().split())
    unknown = [flag for flag in flags if flag not in FLAGS]
    if unknown:
        raise RawFileError(f"{where}: unknown flag '{unknown[0]}'")
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1:
        raise RawFileError(f"{where}: flags must name exactly one of real or complex, "
                           f"not {header['flags']!r}")
    complex_data = kinds[0] == "complex"

    variables = count(header["no. variables"], "no. variables", where)
    points = count(header["no. points"], "no. points", where)
    if variables < 1:
        raise RawFileError(f"{where}: no variables")

    # variable lines
    names = []
    while True:
        if position >= len(data):
            raise RawFileError(f"{where}: file ends inside the variable list")
        line, position = next_line(data, position)
        # ngspice separates the fields with tabs, and a device's noise vector can hold spaces
        words = [word.strip() for word in line.split("\t") if word.strip()] if "\t" in line else line.split()
        if not words:
            continue
        if words[0].lower() in ("values:", "binary:"):
            encoding = words[0].lower()[:-1]
            break
        if len(names) == variables:
            raise RawFileError(f"{where}: more variable lines than the {variables} in its header")
        if len(words) < 3 or words[0] != str(len(names)) or any("=" not in word for word in words[3:]):
            raise RawFileError(f"{where}: garbled variable line {line.strip()!r}")
        names.append(words[1].lower())
    if len(names) != variables:
        raise RawFileError(f"{where}: header gives {variables} variables but {len(names)} are listed")
    if len(set(names)) != len(names):
        if not duplicates:
            raise RawFileError(f"{where}: a vector name is listed twice")
        seen = {}
        for index, vector in enumerate(names):
            seen[vector] = seen.get(vector, 0) + 1
            if seen[vector] > 1:
                names[index] = f"{vector}#{seen[vector]}"

    if encoding == "binary":
        table, position = binary_values(data, position, points, variables, complex_data, where)
    else:
        table, position = ascii_values(data, position, points, variables, complex_data, where)

    vectors = {vector: table[:, index].copy() for index, vector in enumerate(names)}
    return Plot(name=name, title=title, flags=flags, vectors=vectors), position


def count(text, key, where):
    if not re.fullmatch(r"\d+", text):
        raise RawFileError(f"{where}: '{key}' is not a count: {text!r}")
    return int(text)


def binary_values(data, position, points, variables, complex_data, where):
    width = 16 if complex_data else 8
    size = points * variables * width
    if len(data) - position < size:
        found = (len(data) - position) // (variables * width)
        raise RawFileError(f"{where}: truncated, header gives {points} points but the file holds {found}")
    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if complex_data:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(points, variables), position + size


def ascii_values(data, position, points, variables, complex_data, where):
    needed = points * (variables + 1)
    words = []
    while len(words) < needed:
        if position >= len(data):
            found = len(words) // (variables + 1)
            raise RawFileError(f"{where}: truncated, header gives {points} points but the file holds {found}")
        line, position = next_line(data, position)
        match = HEADER.match(line)
        if match and match.group(1).strip().lower() in KEYS:
            found = len(words) // (variables + 1)
            raise RawFileError(f"{where}: truncated, header gives {points} points but the file holds {found}")
        words.extend(line.split())
    if position > len(data):
        raise RawFileError(f"{where}: truncated, the last value has no line end")
    if len(words) > needed:
        raise RawFileError(f"{where}: more values than the {points} points in its header")

    table = np.empty((points, variables), dtype=complex if complex_data else float)
    for point in range(points):
        row = words[point * (variables + 1):(point + 1) * (variables + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{where}: point {point} is numbered {row[0]!r}")
        for index, word in enumerate(row[1:]):
            table[point, index] = number(word, complex_data, where)

    # anything after the last point must start the next plot
    rest = position
    while rest < len(data):
        line, after = next_line(data, rest)
        if line.strip():
            match = HEADER.match(line)
            if not (match and match.group(1).strip().lower() in KEYS):
                raise RawFileError(f"{where}: more values than the {points} points in its header")
            break
        rest = after
    return table, position


def number(word, complex_data, where):
    try:
        if complex_data:
            real, imaginary = word.split(",")
            return complex(float(real), float(imaginary))
        return float(word)
    except ValueError:
        raise RawFileError(f"{where}: value {word!r} is not a number") from None
