"""Reader for the raw files that ngspice's `write FILE vec ...` makes.

Both forms are read: binary (ngspice's default: a text header, then little-endian
IEEE doubles, point by point, two per value in a complex plot) and ASCII
(`set filetype=ascii`: "Values:", then per point its index and one value a line,
"re,im" in a complex plot). A file may hold several plots one after the other
(`set appendwrite`, or `write` of vectors from several plots).

`read_raw(path)` returns every plot in the file as a `Plot`: its title, plot name,
flags and an ordered dict of numpy arrays, the scale (first vector) first, the names
kept as ngspice writes them. In a complex plot every vector is complex, the scale too.

Anything short of a whole, well-formed file raises `RawError` and returns nothing:
a missing file, a truncated file (fewer bytes or lines than "No. Points" x
"No. Variables" promise), a garbled header (a missing Plotname, Flags, No. Variables,
No. Points, Variables or Binary/Values line, a non-number, an unknown line or flag),
trailing bytes that do not start another plot, or a NaN or infinity in the data.
"""

from __future__ import annotations

from collections import OrderedDict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that cannot be read whole, or a vector that is not in it."""


@dataclass
class Plot:
    """One plot of a raw file; `vectors` maps each name to its data, scale first."""

    title: str
    name: str
    flags: tuple[str, ...]
    vectors: OrderedDict = field(default_factory=OrderedDict)
    types: dict = field(default_factory=dict)
    source: str = ""

    @property
    def scale(self) -> np.ndarray:
        """The plot's scale: its first vector (time, frequency, ...)."""
        return next(iter(self.vectors.values()))

    def vec(self, name: str) -> np.ndarray:
        """The vector `name`, matched without regard to case.

        ngspice writes a vector made by `let x = ...` as `v(x)` when its type is
        voltage and as `i(x)` when it is current, so `x`, `v(x)` and `i(x)` are all
        taken for `x`; more than one of them in the plot is an error, as is none.
        """
        want = name.lower()
        forms = {want, f"v({want})", f"i({want})"}
        hits = [k for k in self.vectors if k.lower() in forms]
        where = f"plot '{self.name}' of {self.source or 'a raw file'}"
        if not hits:
            have = ", ".join(self.vectors)
            raise RawError(f"no vector '{name}' (nor v({name}), i({name})) in {where}; "
                           f"it has: {have}")
        if len(hits) > 1:
            raise RawError(f"vector '{name}' is ambiguous in {where}: {', '.join(hits)}")
        return self.vectors[hits[0]]


_OPTIONAL_KEYS = ("title:", "date:", "command:", "option:")
_FLAG_WORDS = {"real", "complex", "padded"}


def read_raw(path) -> list[Plot]:
    """Read every plot of the ngspice raw file at `path`; raise RawError if not whole."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as exc:
        raise RawError(f"cannot read raw file {path}: {exc.strerror or exc}") from exc
    if not data:
        raise RawError(f"raw file {path} is empty")
    plots = []
    pos = 0
    while pos < len(data):
        plot, pos = _read_plot(data, pos, str(path))
        plots.append(plot)
        # ASCII plots end with a blank line; whatever follows must be another plot.
        while pos < len(data) and data[pos:pos + 1] in (b"\n", b"\r", b" ", b"\t"):
            pos += 1
    return plots


def read_plot(path, plotname: str) -> Plot:
    """The one plot named `plotname` (e.g. "AC Analysis") in the file at `path`.

    Fails if the file holds no plot of that name, or more than one.
    """
    plots = read_raw(path)
    hits = [p for p in plots if p.name.strip().lower() == plotname.lower()]
    if len(hits) != 1:
        names = ", ".join(repr(p.name) for p in plots)
        raise RawError(f"{path}: expected one plot '{plotname}', found {len(hits)} "
                       f"(plots: {names})")
    return hits[0]


def _next_line(data: bytes, pos: int) -> tuple[str, int, bool]:
    """The text line at `pos`, the position after it, and whether it ended in a newline."""
    end = data.find(b"\n", pos)
    if end < 0:
        return data[pos:].decode("latin-1"), len(data), False
    return data[pos:end].decode("latin-1").rstrip("\r"), end + 1, True


def _count(text: str, key: str, where: str) -> int:
    value = text.split(":", 1)[1].strip()
    try:
        number = int(value)
    except ValueError:
        raise RawError(f"{where}: garbled header, '{key}' is not a number: {value!r}") from None
    if number < 1:
        raise RawError(f"{where}: garbled header, '{key}' is {number}")
    return number


def _read_plot(data: bytes, pos: int, where: str) -> tuple[Plot, int]:
    title, plotname, flags, nvars, npoints = "", None, None, None, None
    names: list[str] = []
    types: list[str] = []
    body = None
    while body is None:
        if pos >= len(data):
            raise RawError(f"{where}: truncated or garbled header, the file ends before its "
                           "Binary/Values line")
        line, pos, _ = _next_line(data, pos)
        low = line.strip().lower()
        if not low:
            continue
        if low.startswith("title:"):
            title = line.split(":", 1)[1].strip()
        elif low.startswith(_OPTIONAL_KEYS):
            continue
        elif low.startswith("plotname:"):
            plotname = line.split(":", 1)[1].strip()
        elif low.startswith("flags:"):
            flags = tuple(line.split(":", 1)[1].lower().split())
            unknown = set(flags) - _FLAG_WORDS
            if unknown:
                raise RawError(f"{where}: unsupported flags {sorted(unknown)} "
                               "(read: real, complex, padded)")
            if ("real" in flags) == ("complex" in flags):
                raise RawError(f"{where}: garbled header, flags must say real or complex: {line!r}")
        elif low.startswith("no. variables:"):
            nvars = _count(line, "No. Variables", where)
        elif low.startswith("no. points:"):
            npoints = _count(line, "No. Points", where)
        elif low.startswith("variables:"):
            if nvars is None or names:
                raise RawError(f"{where}: garbled header, 'Variables:' before 'No. Variables:' "
                               "or twice")
            first = line.split(":", 1)[1].strip()
            for i in range(nvars):
                if i or not first:
                    var, pos, _ = _next_line(data, pos)
                else:
                    var = first
                names_i, type_i = _variable(var, i, where)
                names.append(names_i)
                types.append(type_i)
        elif low in ("binary:", "values:"):
            body = low
        else:
            raise RawError(f"{where}: garbled header, unknown line {line[:60]!r}")
    for key, value in (("Plotname", plotname), ("Flags", flags), ("No. Variables", nvars),
                       ("No. Points", npoints)):
        if value is None:
            raise RawError(f"{where}: garbled header, no '{key}:' line")
    if not names:
        raise RawError(f"{where}: garbled header, no 'Variables:' line")
    if len(set(n.lower() for n in names)) != len(names):
        raise RawError(f"{where}: duplicate vector names in plot '{plotname}'")
    cplx = "complex" in flags
    if body == "binary:":
        table, pos = _binary(data, pos, nvars, npoints, cplx, where)
    else:
        table, pos = _ascii(data, pos, nvars, npoints, cplx, where)
    vectors = OrderedDict()
    for i, name in enumerate(names):
        column = table[:, i].copy()
        if not np.all(np.isfinite(column)):
            raise RawError(f"{where}: NaN or infinity in vector '{name}' of plot '{plotname}'")
        vectors[name] = column
    plot = Plot(title, plotname, flags, vectors, dict(zip(names, types)), where)
    return plot, pos


def _variable(line: str, index: int, where: str) -> tuple[str, str]:
    """Name and type of one 'Variables:' line: index, name, type, then key=value options.

    ngspice separates the fields with tabs, and some names hold spaces (the kit's
    resistor model names its noise sources "nr1_body thermal noise"), so a line with tabs
    is split on tabs only."""
    parts = [p.strip() for p in line.strip().split("\t")] if "\t" in line.strip() else line.split()
    if len(parts) < 3 or parts[0] != str(index):
        raise RawError(f"{where}: garbled header, bad variable line {index}: {line!r}")
    for extra in parts[3:]:
        key = extra.split("=", 1)[0].lower()
        if "=" not in extra or key not in ("min", "max", "color", "grid", "plot"):
            raise RawError(f"{where}: unsupported variable option {extra!r} (e.g. dims=)")
    return parts[1], parts[2]


def _binary(data, pos, nvars, npoints, cplx, where):
    width = 2 if cplx else 1
    nbytes = 8 * width * nvars * npoints
    if len(data) - pos < nbytes:
        raise RawError(f"{where}: truncated binary data, {len(data) - pos} bytes of the "
                       f"{nbytes} that {npoints} points x {nvars} variables promise")
    flat = np.frombuffer(data, dtype="<f8", count=width * nvars * npoints, offset=pos)
    if cplx:
        table = (flat[0::2] + 1j * flat[1::2]).reshape(npoints, nvars)
    else:
        table = flat.reshape(npoints, nvars)
    return table, pos + nbytes


def _ascii(data, pos, nvars, npoints, cplx, where):
    table = np.zeros((npoints, nvars), dtype=complex if cplx else float)
    for p in range(npoints):
        for v in range(nvars):
            line = ""
            while not line.strip():
                if pos >= len(data):
                    raise RawError(f"{where}: truncated ASCII data, it ends at point {p} of "
                                   f"{npoints}, variable {v} of {nvars}")
                line, pos, whole = _next_line(data, pos)
            if not whole:
                raise RawError(f"{where}: truncated ASCII data, last line cut: {line!r}")
            parts = line.split()
            if v == 0:
                if len(parts) != 2 or parts[0] != str(p):
                    raise RawError(f"{where}: bad ASCII data line for point {p}: {line!r}")
                token = parts[1]
            else:
                if len(parts) != 1:
                    raise RawError(f"{where}: bad ASCII data line at point {p}: {line!r}")
                token = parts[0]
            table[p, v] = _number(token, cplx, where)
    return table, pos


def _number(token: str, cplx: bool, where: str):
    try:
        if cplx:
            re, im = token.split(",")
            return complex(float(re), float(im))
        return float(token)
    except ValueError:
        kind = "complex 're,im'" if cplx else "real"
        raise RawError(f"{where}: not a {kind} number in the data: {token!r}") from None
