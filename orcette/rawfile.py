# ----------------------------------------------------------------------------
# rawfile.py   ngspice raw-file reader
# ----------------------------------------------------------------------------
"""Read the raw files that ngspice writes with its `write` command.

A file holds one plot or several, one after another. Each plot is a
header of `Key: value` lines, then `Variables:` with one line per
variable (index, name, type), then the values:

  Binary:   little-endian doubles, point by point, every variable of a
            point in list order; a complex plot writes each value as a
            real part and an imaginary part.
  Values:   text, each point opened by its number, then one value a
            line; a complex value is written `re,im`.

Anything short of that is an error: a missing or truncated file, a
garbled header, a non-finite value, an empty plot.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    """A raw file that cannot be read, or lacks what was asked of it."""


@dataclass(frozen=True)
class Plot:
    """One plot of a raw file; vectors[k] holds the values of names[k]."""

    path: str
    title: str
    name: str
    flags: tuple[str, ...]
    names: tuple[str, ...]
    kinds: tuple[str, ...]
    vectors: tuple[np.ndarray, ...]

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags


HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables",
               "No. Points", "Dimensions", "Command", "Option")
REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")
REPEATED_KEYS = ("Command", "Option")


def read_raw(path) -> list[Plot]:
    """Every plot of the raw file at path, in file order."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as e:
        raise RawFileError(f"{path}: cannot read the raw file: "
                           f"{e.strerror or e}") from None
    plots = []
    pos = skip_blank_lines(data, 0)
    while pos < len(data):
        plot, pos = read_plot(data, pos, path)
        plots.append(plot)
        pos = skip_blank_lines(data, pos)
    if not plots:
        raise RawFileError(f"{path}: the file is empty, it holds no plot")
    return plots


def find_plot(plots, name: str) -> Plot:
    """The one plot called name (its `Plotname:`) among plots."""
    if not plots:
        raise RawFileError(f"no plot to look for '{name}' in")
    found = [p for p in plots if p.name == name]
    where = plots[0].path
    if not found:
        have = ", ".join(f"'{p.name}'" for p in plots)
        raise RawFileError(f"{where}: no plot named '{name}'; "
                           f"the file has {have}")
    if len(found) > 1:
        raise RawFileError(f"{where}: {len(found)} plots are named "
                           f"'{name}'; pick one from the list by position")
    return found[0]


def find_vector(plot: Plot, name: str) -> np.ndarray:
    """The values of the variable called name in plot."""
    found = [v for n, v in zip(plot.names, plot.vectors) if n == name]
    if not found:
        raise RawFileError(f"{plot.path}: plot '{plot.name}' has no vector "
                           f"'{name}'; it has {', '.join(plot.names)}")
    if any(not np.array_equal(v, found[0]) for v in found[1:]):
        raise RawFileError(f"{plot.path}: plot '{plot.name}' has "
                           f"{len(found)} different vectors named '{name}'")
    return found[0]


# ----------------------------------------------------------------------------
# One plot
# ----------------------------------------------------------------------------

def read_plot(data: bytes, pos: int, path: str) -> tuple[Plot, int]:
    """The plot whose header starts at data[pos], and where it ends."""
    header, pos = read_header(data, pos, path)
    name = header["Plotname"]
    where = f"{path}: plot '{name}'"

    flags = tuple(header["Flags"].split())
    if "unpadded" in flags:
        raise RawFileError(f"{where}: unpadded plots are not read")
    unknown = [f for f in flags if f not in ("real", "complex", "padded")]
    if unknown or (("real" in flags) == ("complex" in flags)):
        raise RawFileError(f"{where}: bad flags '{header['Flags']}'")
    is_complex = "complex" in flags

    nvars = count(header, "No. Variables", where)
    npoints = count(header, "No. Points", where)
    names, kinds, pos, layout = read_variables(data, pos, nvars, where)
    if len(names) != nvars:
        raise RawFileError(f"{where}: the header says {nvars} variables "
                           f"but lists {len(names)}")
    if nvars == 0 or npoints == 0:
        raise RawFileError(f"{where}: empty plot ({nvars} variables, "
                           f"{npoints} points)")

    if layout == "Binary:":
        table, pos = read_binary(data, pos, npoints, nvars, is_complex, where)
    else:
        table, pos = read_ascii(data, pos, npoints, nvars, is_complex, where)

    for k in range(nvars):
        bad = np.flatnonzero(~np.isfinite(table[:, k]))
        if bad.size:
            raise RawFileError(f"{where}: vector '{names[k]}' has a "
                               f"non-finite value ({table[bad[0], k]}) at "
                               f"point {bad[0]}")

    vectors = tuple(table[:, k].copy() for k in range(nvars))
    for v in vectors:
        v.flags.writeable = False
    plot = Plot(path, header.get("Title", ""), name, flags, names, kinds,
                vectors)
    return plot, pos


def read_header(data: bytes, pos: int, path: str) -> tuple[dict, int]:
    """The `Key: value` lines up to and with `Variables:`."""
    header = {}
    while True:
        line, pos = next_line(data, pos)
        if line is None:
            raise RawFileError(f"{path}: the header ends before "
                               f"'Variables:'")
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip()
        if key == "Variables" and colon:
            if value.strip():
                raise RawFileError(f"{path}: text after 'Variables:'")
            break
        if not colon or key not in HEADER_KEYS:
            if line[:1].isspace() and line.split()[0].isdigit():
                raise RawFileError(f"{path}: variable line {shorten(line)}"
                                   f" before 'Variables:'")
            raise RawFileError(f"{path}: unexpected header line "
                               f"{shorten(line)}")
        if key in REPEATED_KEYS:
            continue
        if key in header:
            raise RawFileError(f"{path}: header line '{key}:' given twice "
                               f"in one plot")
        header[key] = value.strip()
    missing = [k for k in REQUIRED_KEYS if k not in header]
    if missing:
        what = ", ".join(f"'{k}:'" for k in missing)
        raise RawFileError(f"{path}: plot '{header.get('Plotname', '?')}': "
                           f"no {what} line before 'Variables:'")
    return header, pos


def count(header: dict, key: str, where: str) -> int:
    """The whole number given by the header line key."""
    text = header[key]
    if not (text.isascii() and text.isdigit()):
        raise RawFileError(f"{where}: '{key}: {text}' is not a count")
    return int(text)


def read_variables(data: bytes, pos: int, nvars: int, where: str):
    """Variable names and types, up to the `Binary:` or `Values:` line;
    nvars, the count the header gives, only words the errors."""
    names, kinds = [], []
    while True:
        line, pos = next_line(data, pos)
        if line is None:
            raise RawFileError(f"{where}: the file ends before 'Binary:' "
                               f"or 'Values:'")
        if line.strip() in ("Binary:", "Values:"):
            return tuple(names), tuple(kinds), pos, line.strip()
        fields = line.strip().split("\t")
        if (len(fields) < 3 or fields[0] != str(len(names))
                or not fields[1] or not fields[2].split()):
            if len(names) == nvars:
                raise RawFileError(f"{where}: no 'Binary:' or 'Values:' "
                                   f"line after the {nvars} variables; "
                                   f"found {shorten(line)}")
            raise RawFileError(f"{where}: bad line {shorten(line)} where "
                               f"variable {len(names)} should be")
        names.append(fields[1])
        kinds.append(fields[2].split()[0])


def read_binary(data, pos, npoints, nvars, is_complex, where):
    """The values after `Binary:`, one row a point."""
    parts = 2 if is_complex else 1
    size = 8 * npoints * nvars * parts
    if len(data) - pos < size:
        raise RawFileError(f"{where}: truncated; the header says {npoints} "
                           f"points of {nvars} variables, {size} bytes, but "
                           f"{len(data) - pos} follow 'Binary:'")
    flat = np.frombuffer(data, dtype="<f8", count=size // 8, offset=pos)
    if is_complex:
        pairs = flat.reshape(npoints, nvars, 2)
        table = pairs[..., 0] + 1j * pairs[..., 1]
    else:
        table = flat.reshape(npoints, nvars).astype(float)
    return table, pos + size


def read_ascii(data, pos, npoints, nvars, is_complex, where):
    """The values after `Values:`, one row a point."""
    table = np.empty((npoints, nvars), complex if is_complex else float)
    for i in range(npoints):
        for k in range(nvars):
            line, pos = next_line(data, pos)
            while line is not None and not line.strip():
                line, pos = next_line(data, pos)
            if line is None:
                raise RawFileError(f"{where}: truncated; the values end at "
                                   f"point {i} of the {npoints} the header "
                                   f"says")
            fields = line.split()
            if k == 0:
                if len(fields) != 2 or fields[0] != str(i):
                    raise RawFileError(f"{where}: found {shorten(line)} "
                                       f"where point {i} of {npoints} "
                                       f"should start")
                fields = fields[1:]
            if len(fields) != 1:
                raise RawFileError(f"{where}: bad value line "
                                   f"{shorten(line)} at point {i}")
            table[i, k] = number(fields[0], is_complex, where, i)
    return table, pos


def number(text: str, is_complex: bool, where: str, point: int):
    """The value written as text: `x`, or `re,im` in a complex plot."""
    parts = text.split(",")
    try:
        if is_complex and len(parts) == 2:
            return complex(float(parts[0]), float(parts[1]))
        if not is_complex and len(parts) == 1:
            return float(parts[0])
    except ValueError:
        pass
    raise RawFileError(f"{where}: bad value '{text}' at point {point}")


# ----------------------------------------------------------------------------
# Lines
# ----------------------------------------------------------------------------

def next_line(data: bytes, pos: int):
    """The text line at data[pos] without its end, and the next position;
    None at the end of data."""
    if pos >= len(data):
        return None, pos
    end = data.find(b"\n", pos)
    end = len(data) if end < 0 else end
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1


def skip_blank_lines(data: bytes, pos: int) -> int:
    """The position of the first non-blank line at or after pos."""
    while pos < len(data):
        line, after = next_line(data, pos)
        if line.strip():
            return pos
        pos = after
    return pos


def shorten(line: str) -> str:
    """A header line fit for an error message."""
    return repr(line if len(line) <= 60 else line[:60] + "...")
