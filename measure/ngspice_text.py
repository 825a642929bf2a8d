import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FINITE = re.compile(NUMBER)
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ITERATIONS = re.compile(r"(?m)^\s*Transient iterations\s*=\s*(\d+)\s*$")
CPU_SECONDS = re.compile(rf"(?m)^\s*Total analysis time \(seconds\)\s*=\s*({NUMBER})\s*$")


class NgspiceTextError(Exception):
    pass


def parse_number(word):
    """The value of a word as ngspice or Icarus prints a number, nan and inf included, or None."""
    if FINITE.fullmatch(word) or NOT_FINITE.fullmatch(word):
        return float(word)
    return None


def read_text(path):
    try:
        with open(path, errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise NgspiceTextError(f"{path}: {error.strerror}") from None


# FIGURES

class Figures(dict):
    """Figures by lower-case name, each a float or, where it is not a number, the word printed."""

    def __init__(self, source):
        super().__init__()
        self.source = source

    def number(self, name):
        if name not in self:
            raise NgspiceTextError(f"{self.source} printed no {name}")
        value = self[name]
        if isinstance(value, str):
            raise NgspiceTextError(f"{self.source}: {name} = {value} is not a number")
        if not math.isfinite(value):
            raise NgspiceTextError(f"{self.source}: {name} is {value}")
        return value


def same_value(first, second):
    if isinstance(first, float) and isinstance(second, float) and math.isnan(first) and math.isnan(second):
        return True
    return first == second


def read_figures(text, source):
    """Every 'name = value' line of a log. Other lines are not figures and are passed over."""
    figures = Figures(source)
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.group(1).lower(), match.group(2)
        value = parse_number(word)
        if value is None:
            value = word
        if name in figures and not same_value(figures[name], value):
            raise NgspiceTextError(f"{source}: {name} is printed twice, as {figures[name]} and as {value}")
        figures[name] = value
    return figures


def read_rusage(text, source):
    """Transient iterations and CPU seconds from the last 'rusage all' of a log."""
    iterations, seconds = ITERATIONS.findall(text), CPU_SECONDS.findall(text)
    if not iterations:
        raise NgspiceTextError(f"{source}: no 'Transient iterations' line; the deck needs rusage all")
    if not seconds:
        raise NgspiceTextError(f"{source}: no 'Total analysis time' line; the deck needs rusage all")
    return int(iterations[-1]), float(seconds[-1])


# WRDATA TABLES

class Table(dict):
    """Columns of one wrdata file by lower-case name, the scale first."""

    def __init__(self, path, columns):
        super().__init__(columns)
        self.path = path

    def column(self, name):
        if name.lower() not in self:
            raise NgspiceTextError(f"{self.path}: no column {name}")
        return self[name.lower()]


def read_table(path, names=None):
    """A wrdata file. Written with wr_singlescale and wr_vecnames, its first line names the columns.

    Written without either, each vector comes beside its own copy of the scale and the file names
    nothing, so names gives the scale and then the vectors.
    """
    numbered = [(number, line.split()) for number, line in enumerate(read_text(path).splitlines(), 1)
                if line.strip()]
    paired = names is not None
    if not paired:
        if not numbered:
            raise NgspiceTextError(f"{path}: empty")
        number, names = numbered.pop(0)
        if any(parse_number(name) is not None for name in names):
            raise NgspiceTextError(f"{path}: line {number} holds a number where the vector names belong")
        width = len(names)
    else:
        width = 2 * (len(names) - 1)
    names = [name.lower() for name in names]
    for name in names:
        if names.count(name) > 1:
            raise NgspiceTextError(f"{path}: two columns are named {name}")

    rows = []
    for number, words in numbered:
        if len(words) != width:
            raise NgspiceTextError(f"{path}: line {number} has {len(words)} values for {width} columns")
        row = [parse_number(word) for word in words]
        if None in row:
            raise NgspiceTextError(f"{path}: line {number} is not all numbers")
        if not all(map(math.isfinite, row)):
            raise NgspiceTextError(f"{path}: line {number} holds a value that is not finite")
        if paired:
            if any(scale != row[0] for scale in row[0::2]):
                raise NgspiceTextError(f"{path}: line {number} gives its vectors different scale values")
            row = row[:1] + row[1::2]
        rows.append(row)
    if len(rows) < 2:
        raise NgspiceTextError(f"{path}: fewer than two data rows")

    data = np.array(rows)
    return Table(path, {name: data[:, index] for index, name in enumerate(names)})
