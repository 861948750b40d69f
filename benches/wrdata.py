import numpy as np


def read_columns(path, names):
    """Reads the named columns of an ngspice wrdata file with a single scale and vector names."""
    with open(path) as handle:
        header = handle.readline().split()
        if header[:1] != ["frequency"]:
            raise ValueError(f"{path}: no 'frequency' header")
        rows = []
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}: row of {len(fields)} fields under {len(header)} names")
            rows.append([float(x) for x in fields])
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequency points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    columns = []
    for name in ["frequency"] + list(names):
        if name not in header:
            raise ValueError(f"{path}: column {name} missing")
        columns.append(data[:, header.index(name)])
    return columns
