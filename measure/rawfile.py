# ngspice binary raw files

from pathlib import Path

import numpy as np

from measure import MeasureError

GROUND = ("0", "gnd")
HEADER_LIMIT = 4 << 20


class RawError(MeasureError):
    pass


class RawFile:
    def __init__(self, path, title, plotname, time, vectors):
        self.path = Path(path)
        self.title = title
        self.plotname = plotname
        self.time = time
        self.vectors = vectors

    def voltage(self, node):
        node = node.lower()
        if node in GROUND:
            return np.zeros_like(self.time)
        for key in (f"v({node})", node):
            if key in self.vectors:
                return self.vectors[key]
        raise RawError(f"{self.path}: node {node} is not among the {len(self.vectors)} vectors of the file")


def read_raw(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            head = handle.read(HEADER_LIMIT)
    except OSError as error:
        raise RawError(f"{path}: cannot read the raw file ({error.strerror})") from None

    # split the text header from the data
    marker = head.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:\n" in head:
            raise RawError(f"{path}: ASCII raw file, set filetype=binary before write in the deck")
        raise RawError(f"{path}: not an ngspice binary raw file (no Binary: line in the header)")
    offset = marker + len(b"Binary:\n")
    fields, names = parse_header(path, head[:marker].decode("latin-1"))

    # check the header against itself
    flags = fields.get("flags", "").lower()
    if "complex" in flags:
        raise RawError(f"{path}: complex data ({fields.get('plotname', 'unknown plot')}), only real transient data is read")
    if "real" not in flags:
        raise RawError(f"{path}: garbled header, flags {flags!r}")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: garbled header, no valid variable or point count") from None
    if points < 1:
        raise RawError(f"{path}: no points, the run may have failed")
    if count != len(names) or count < 1:
        raise RawError(f"{path}: garbled header, {count} variables announced and {len(names)} listed")
    if names[0] != "time":
        raise RawError(f"{path}: first vector is {names[0]}, not time, so this is not a transient run")

    # read every point in one go
    data = np.fromfile(path, dtype="<f8", offset=offset)
    if data.size < count * points:
        raise RawError(f"{path}: truncated, {data.size} of {count * points} values present")
    if data.size > count * points:
        raise RawError(f"{path}: {data.size - count * points} values past the last point, more than one plot or a garbled file")
    data = data.reshape(points, count)
    if not np.isfinite(data).all():
        raise RawError(f"{path}: garbled data, values that are not finite")
    time = data[:, 0]
    if points and np.any(np.diff(time) < 0):
        raise RawError(f"{path}: garbled data, time runs backwards")

    vectors = {name: data[:, index] for index, name in enumerate(names)}
    return RawFile(path, fields.get("title", ""), fields.get("plotname", ""), time, vectors)


def parse_header(path, text):
    fields = {}
    names = []
    listing = False
    for line in text.splitlines():
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: garbled variable line {line.strip()!r}")
            names.append(parts[1].lower())
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line.strip()!r}")
        key = key.strip().lower()
        if key == "variables":
            listing = True
        else:
            fields[key] = value.strip()
    if not listing:
        raise RawError(f"{path}: garbled header, no Variables: section")
    return fields, names
