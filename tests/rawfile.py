"""Binary raw files in ngspice's layout, written from arrays at test time."""

from pathlib import Path

import numpy as np

KINDS = {"time": "time", "frequency": "frequency"}


def write(path, traces, plot="Transient Analysis", points=None, tail=b""):
    """Write {name: array} as one plot; points and tail let a test damage the file."""
    names = list(traces)
    arrays = [np.asarray(traces[name]) for name in names]
    complex_data = any(np.iscomplexobj(values) for values in arrays)
    count = len(arrays[0]) if points is None else points
    lines = ["Title: test case", "Date: none", f"Plotname: {plot}", f"Flags: {'complex' if complex_data else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    for n, name in enumerate(names):
        lines.append(f"\t{n}\t{name}\t{KINDS.get(name, 'voltage' if name.startswith('v(') else 'current')}")
    lines.append("Binary:")
    table = np.stack(arrays, axis=1).astype(complex if complex_data else float)
    body = table.view(float).tobytes() if complex_data else table.tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\n").encode() + body + tail)
    return Path(path)
