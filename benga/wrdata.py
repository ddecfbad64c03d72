import numpy as np

from benga import MeasureError


class WrdataError(MeasureError):
    pass


class Vectors(dict):
    """Named columns of one wrdata file, the scale included."""

    def __init__(self, path, scale_name):
        super().__init__()
        self.path = path
        self.scale_name = scale_name

    def __missing__(self, name):
        found = ", ".join(self) or "nothing"
        raise WrdataError(f"{self.path}: no vector {name!r} (found {found})")

    def others(self):
        return [name for name in self if name != self.scale_name]

    def require(self, names):
        return [self[name] for name in names]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _groups(path, header):
    groups = []
    for index, name in enumerate(header):
        if groups and groups[-1][0] == name:
            groups[-1][2] += 1
        else:
            groups.append([name, index, 1])

    seen = set()
    for name, _, width in groups:
        if name in seen:
            raise WrdataError(f"{path}: vector {name!r} appears twice in the header")
        if width > 2:
            raise WrdataError(f"{path}: vector {name!r} spans {width} columns")
        seen.add(name)

    if groups[0][2] != 1:
        raise WrdataError(f"{path}: the scale {groups[0][0]!r} must be a single real column")
    return groups


def read(path, names=()):
    """Return (scale, vectors) from an ngspice wrdata file written with
    wr_singlescale and wr_vecnames. Complex vectors come back complex."""
    path = str(path)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise WrdataError(f"{path}: cannot read ({error.strerror or error})") from None
    except UnicodeDecodeError:
        raise WrdataError(f"{path}: not a text file") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    rows = [(number, tokens) for number, tokens in rows if tokens]
    if not rows:
        raise WrdataError(f"{path}: file is empty")

    # HEADER
    _, header = rows[0]
    if all(_is_number(token) for token in header):
        raise WrdataError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    groups = _groups(path, header)
    if len(rows) == 1:
        raise WrdataError(f"{path}: header but no data rows")

    # DATA
    for number, tokens in rows[1:]:
        if len(tokens) != len(header):
            raise WrdataError(
                f"{path}:{number}: {len(tokens)} values, header names {len(header)} columns")
    try:
        data = np.array([tokens for _, tokens in rows[1:]], dtype=float)
    except ValueError:
        for number, tokens in rows[1:]:
            for column, token in enumerate(tokens):
                if not _is_number(token):
                    raise WrdataError(
                        f"{path}:{number}: {token!r} in column {header[column]!r} "
                        "is not a number") from None
        raise

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise WrdataError(
            f"{path}:{rows[1 + row][0]}: {rows[1 + row][1][column]!r} in column "
            f"{header[column]!r} is not a finite number")

    # VECTORS
    vectors = Vectors(path, header[0])
    for name, index, width in groups:
        if width == 2:
            vectors[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            vectors[name] = data[:, index].copy()
    vectors.require(names)
    return vectors[header[0]], vectors


def write(path, columns):
    """Write (name, array) pairs in the layout ngspice uses, scale first."""
    header = []
    table = []
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            table += [values.real, values.imag]
        else:
            header.append(name)
            table.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in header)]
    for row in np.column_stack(table):
        lines.append("".join(f"{value: .8e} " for value in row))
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")
