"""Reader for ngspice's binary raw files (real transient data), the vectors a bench wrote."""
from __future__ import annotations

from pathlib import Path

import numpy as np


def read(path: str | Path) -> dict[str, np.ndarray]:
    """Vectors of the last plot in a binary raw file, by lower-case name."""
    data = Path(path).read_bytes()
    pos = 0
    plots = {}
    while pos < len(data):
        marker = data.find(b"Binary:\n", pos)
        if marker < 0:
            break
        head = data[pos:marker].decode("latin-1").split("\n")
        nvars = npts = None
        names: list[str] = []
        complex_data = False
        in_vars = False
        for line in head:
            if line.startswith("No. Variables:"):
                nvars = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Flags:"):
                complex_data = "complex" in line
            elif line.startswith("Variables:"):
                in_vars = True
            elif in_vars and line.strip():
                f = line.split()
                if len(f) >= 3 and f[0].isdigit():
                    names.append(f[1].lower())
        if nvars is None or npts is None or len(names) != nvars:
            raise ValueError(f"{path}: unreadable raw header")
        if complex_data:
            raise ValueError(f"{path}: complex data is not read here")
        start = marker + len(b"Binary:\n")
        count = nvars * npts
        if len(data) - start < 8 * count:
            raise ValueError(f"{path}: truncated: {npts} points of {nvars} vectors announced, "
                             f"{(len(data) - start) // (8 * nvars)} present")
        arr = np.frombuffer(data, dtype="<f8", count=count, offset=start).reshape(npts, nvars)
        if not np.all(np.isfinite(arr)):
            raise ValueError(f"{path}: the data hold NaN or infinite values")
        plots = {name: arr[:, i].copy() for i, name in enumerate(names)}
        pos = start + 8 * count
    if not plots:
        raise ValueError(f"{path}: no binary plot found")
    return plots
