"""ngspice raw files, read with spicelib's RawRead."""

from pathlib import Path

import numpy as np


class RawError(RuntimeError):
    pass


def check_size(path):
    """Fail unless a binary raw file holds exactly the points and variables its header gives.

    Only one plot is expected, so a lowered point count or bytes after the data are caught."""
    data = path.read_bytes()
    start = data.find(b"Binary:\n")
    if start < 0:
        if data.find(b"Values:") >= 0:
            return
        raise RawError(f"{path}: no Binary or Values section")
    header = data[:start].decode("latin-1")
    fields = {}
    for line in header.splitlines():
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        points = int(fields["no. points"])
        variables = int(fields["no. variables"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: header without a point or variable count") from error
    width = 16 if "complex" in fields.get("flags", "") else 8
    expected = points * variables * width
    held = len(data) - start - len(b"Binary:\n")
    if held != expected:
        raise RawError(f"{path}: {held} bytes of data where the header asks for {expected}")


def read(path, names=None):
    """Return {lower-case trace name: array} of the first plot in an ngspice raw file.

    A missing, empty or garbled file raises RawError, and so does a named trace that is absent."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RawError(f"{path}: no raw file")
    check_size(path)
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), traces_to_read="*", dialect="ngspice", verbose=False)
        traces = {name.lower(): np.asarray(raw.get_wave(name)) for name in raw.get_trace_names()}
    except Exception as error:  # spicelib raises many kinds on a damaged file
        raise RawError(f"{path}: unreadable raw file ({error})") from error
    if not traces:
        raise RawError(f"{path}: raw file holds no traces")
    lengths = {len(values) for values in traces.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawError(f"{path}: traces of unequal or zero length")
    unfinite = [name for name, values in traces.items() if not np.all(np.isfinite(values))]
    if unfinite:
        raise RawError(f"{path}: values that are not finite in {', '.join(unfinite[:5])}")
    if names:
        absent = [name for name in names if name.lower() not in traces]
        if absent:
            raise RawError(f"{path}: no trace {', '.join(absent)}")
    return traces

